* trips {{ cell }} disable {{ related_pin }} to {{ pin }} at {{ corner.name }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.temp {{ corner.temperature }}
.include {{ netlist }}

xdut {{ ports | join(' ') }} {{ cell }}
vvss vss 0 0
vvdd vdd 0 {{ corner.vdd }}
viovss iovss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
ven {{ related_pin }} 0 pwl(0 {{ in_swing }} 1 {{ in_swing }})
vdata {{ data_pin }} 0 pwl(0 {{ in_swing }} 1 {{ in_swing }})
* the termination holds pad at half the pad supply, so the load carries no current
vterm {{ pin }} 0 {{ (out_swing * 0.5) | spice }}
cload {{ pin }} 0 1p

.option {{ options }}

.control
set num_threads=1
{% for point in points %}
echo "trips point {{ point.name }}"
* c2p_en falls with c2p high (1Z); c2p falls, the driver is enabled again, and c2p_en falls (0Z)
alter @ven[pwl] = [ 0 {{ in_swing | spice }} {{ point.first_start | spice }} {{ in_swing | spice }} {{ point.first_end | spice }} 0 {{ point.second_on | spice }} 0 {{ (point.second_on + setup_ramp) | spice }} {{ in_swing | spice }} {{ point.second_start | spice }} {{ in_swing | spice }} {{ point.second_end | spice }} 0 ]
alter @vdata[pwl] = [ 0 {{ in_swing | spice }} {{ point.data | spice }} {{ in_swing | spice }} {{ (point.data + setup_ramp) | spice }} 0 ]
alter cload = {{ point.load | spice }}
option {{ point.options }}
tran {{ point.max_step | spice }} {{ point.stop | spice }} 0 {{ point.max_step | spice }}
* driver current into the termination
let drive = i(vterm)
meas tran high_current find drive at={{ point.first_start | spice }}
meas tran low_current find drive at={{ point.second_start | spice }}
meas tran earlier_current find drive at={{ point.steady_check | spice }}
let high_share = drive / high_current
let low_share = drive / low_current
meas tran in_fall when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} fall=1
meas tran in_rise when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} fall=2
meas tran high_ninety when high_share=0.9 fall=1 td={{ point.first_start | spice }}
meas tran high_ten when high_share=0.1 fall=1 td={{ point.first_start | spice }}
meas tran low_ninety when low_share=0.9 fall=1 td={{ point.second_start | spice }}
meas tran low_ten when low_share=0.1 fall=1 td={{ point.second_start | spice }}
meas tran released_high find high_share at={{ point.data | spice }}
meas tran released_low find low_share at={{ point.settle_check | spice }}
let steady_low = (low_current - earlier_current) / low_current
let cell_fall = high_ten - in_fall
let fall_transition = high_ten - high_ninety
let cell_rise = low_ten - in_rise
let rise_transition = low_ten - low_ninety
{% for name in quantities %}
echo "{{ point.name }}_{{ name }} = $&{{ name }}"
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
