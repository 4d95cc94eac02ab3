* trips {{ cell }} enable {{ related_pin }} to {{ pin }} at {{ corner.name }}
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
vdata {{ data_pin }} 0 pwl(0 0 1 0)
cload {{ pin }} 0 1p
* pulls to the rail the pad starts from, as conductances (siemens on their own nodes), so that
* switching them injects no charge
vpull_low pull_low 0 pwl(0 0 1 0)
vpull_high pull_high 0 pwl(0 0 1 0)
bpull_low {{ pin }} iovss i=v(pull_low)*(v({{ pin }})-v(iovss))
bpull_high {{ pin }} iovdd i=v(pull_high)*(v({{ pin }})-v(iovdd))

.option {{ options }}

.control
set num_threads=1
{% for point in points %}
echo "trips point {{ point.name }}"
* the driver pulls pad low and lets go, the low pull holds it there and lets go before c2p_en
* rises (Z1); then the same from high (Z0)
{% set pull = pull_conductance(point.load) %}
alter @ven[pwl] = [ 0 {{ in_swing | spice }} {{ point.first_off | spice }} {{ in_swing | spice }} {{ (point.first_off + setup_ramp) | spice }} 0 {{ point.first_start | spice }} 0 {{ point.first_end | spice }} {{ in_swing | spice }} {{ point.second_off | spice }} {{ in_swing | spice }} {{ (point.second_off + setup_ramp) | spice }} 0 {{ point.second_start | spice }} 0 {{ point.second_end | spice }} {{ in_swing | spice }} ]
alter @vdata[pwl] = [ 0 0 {{ point.first_data | spice }} 0 {{ (point.first_data + setup_ramp) | spice }} {{ in_swing | spice }} {{ point.second_data | spice }} {{ in_swing | spice }} {{ (point.second_data + setup_ramp) | spice }} 0 ]
alter @vpull_low[pwl] = [ 0 0 {{ point.first_off | spice }} 0 {{ point.first_pull_on | spice }} {{ pull | spice }} {{ point.first_pull_release | spice }} {{ pull | spice }} {{ point.first_pull_off | spice }} 0 ]
alter @vpull_high[pwl] = [ 0 0 {{ point.second_off | spice }} 0 {{ point.second_pull_on | spice }} {{ pull | spice }} {{ point.second_pull_release | spice }} {{ pull | spice }} {{ point.second_pull_off | spice }} 0 ]
alter cload = {{ point.load | spice }}
option {{ point.options }}
tran {{ point.max_step | spice }} {{ point.stop | spice }} 0 {{ point.max_step | spice }}
meas tran in_rise when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} rise=1
meas tran in_fall when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} rise=2
meas tran out_rise when v({{ pin }})={{ (out_swing * 0.5) | spice }} rise=1 td={{ point.first_start | spice }}
meas tran low_rise when v({{ pin }})={{ (out_swing * 0.1) | spice }} rise=1 td={{ point.first_start | spice }}
meas tran high_rise when v({{ pin }})={{ (out_swing * 0.9) | spice }} rise=1 td={{ point.first_start | spice }}
meas tran out_fall when v({{ pin }})={{ (out_swing * 0.5) | spice }} fall=1 td={{ point.second_start | spice }}
meas tran high_fall when v({{ pin }})={{ (out_swing * 0.9) | spice }} fall=1 td={{ point.second_start | spice }}
meas tran low_fall when v({{ pin }})={{ (out_swing * 0.1) | spice }} fall=1 td={{ point.second_start | spice }}
meas tran floated_low find v({{ pin }}) at={{ point.first_start | spice }}
meas tran settled_high find v({{ pin }}) at={{ point.second_off | spice }}
meas tran floated_high find v({{ pin }}) at={{ point.second_start | spice }}
meas tran settled_low find v({{ pin }}) at={{ point.settle_check | spice }}
meas tran early_low find v({{ pin }}) at={{ point.first_pull_off | spice }}
meas tran early_high find v({{ pin }}) at={{ point.second_pull_off | spice }}
let drift_low = floated_low - early_low
let drift_high = floated_high - early_high
let cell_rise = out_rise - in_rise
let cell_fall = out_fall - in_fall
let rise_transition = high_rise - low_rise
let fall_transition = low_fall - high_fall
{% for name in quantities %}
echo "{{ point.name }}_{{ name }} = $&{{ name }}"
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
