* trips {{ cell }} {{ family }} {{ related_pin }} to {{ pin }} at {{ corner.name }}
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
{% for pin, level in side_pins.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vin {{ related_pin }} 0 pwl(0 0 1 0)
cload {{ pin }} 0 1p

.option {{ options }}

.control
set num_threads=1
{% for point in points %}
echo "trips point {{ point.name }}"
alter @vin[pwl] = [ 0 0 {{ point.rise_start | spice }} 0 {{ point.rise_end | spice }} {{ in_swing | spice }} {{ point.fall_start | spice }} {{ in_swing | spice }} {{ point.fall_end | spice }} 0 ]
alter cload = {{ point.load | spice }}
option {{ point.options }}
tran {{ point.max_step | spice }} {{ point.stop | spice }} 0 {{ point.max_step | spice }}
meas tran in_rise when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} rise=1
meas tran in_fall when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} fall=1
meas tran out_rise when v({{ pin }})={{ (out_swing * 0.5) | spice }} rise=1
meas tran out_fall when v({{ pin }})={{ (out_swing * 0.5) | spice }} fall=1
meas tran low_rise when v({{ pin }})={{ (out_swing * 0.1) | spice }} rise=1
meas tran high_rise when v({{ pin }})={{ (out_swing * 0.9) | spice }} rise=1
meas tran high_fall when v({{ pin }})={{ (out_swing * 0.9) | spice }} fall=1
meas tran low_fall when v({{ pin }})={{ (out_swing * 0.1) | spice }} fall=1
meas tran settled_high find v({{ pin }}) at={{ point.fall_start | spice }}
meas tran settled_low find v({{ pin }}) at={{ point.settle_check | spice }}
let cell_rise = out_rise - in_rise
let cell_fall = out_fall - in_fall
let rise_transition = high_rise - low_rise
let fall_transition = low_fall - high_fall
echo "{{ point.name }}_cell_rise = $&cell_rise"
echo "{{ point.name }}_rise_transition = $&rise_transition"
echo "{{ point.name }}_cell_fall = $&cell_fall"
echo "{{ point.name }}_fall_transition = $&fall_transition"
echo "{{ point.name }}_settled_high = $&settled_high"
echo "{{ point.name }}_settled_low = $&settled_low"
destroy all
{% endfor %}
quit
.endc
.end
