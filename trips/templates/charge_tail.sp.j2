* trips {{ title }} charge tail at {{ corner.name }}
{% for line in model_lines %}
{{ line }}
{% endfor %}
.temp {{ corner.temperature }}
.include {{ netlist }}

{{ instance }}
vvss vss 0 0
vvdd vdd 0 {{ corner.vdd }}
viovss iovss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
{% for pin, level in side_pins.items() %}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endfor %}
vpin {{ pin }} 0 dc 0 pwl(
{% for time, value in wave %}
+ {{ time }} {{ value | spice }}
{% endfor %}
+ )

{{ option_line }}

.control
set num_threads=1
echo "trips point {{ name }}"
tran {{ step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
set tran_plot = $curplot
* ngspice counts source current from the plus node through the source, so the pin draws -i(vpin)
let pin_current = -i(vpin)
meas tran rise_integral integ pin_current from={{ rise_start }} to={{ rise_window_end }}
meas tran fall_integral integ pin_current from={{ fall_start }} to={{ fall_window_end }}
echo "{{ name }}_rise_integral = $&rise_integral"
echo "{{ name }}_fall_integral = $&fall_integral"

* op takes the dc value of vpin, not its pwl value at time 0, so each level gets its own operating point
{% for level, value in levels.items() %}
alter vpin dc = {{ value }}
op
let {{ level }}_dc = -i(vpin)
set {{ level }}_plot = $curplot
echo "{{ name }}_{{ level }}_dc = $&{{ level }}_dc"
{% endfor %}

* meas keeps seven digits, and the DC charge of a hold is hundreds of times its tail or more, so
* the DC current is taken off before the tail is integrated
setplot {$tran_plot}
let high_excess = pin_current - {$high_plot}.high_dc
let low_excess = {$low_plot}.low_dc - pin_current
meas tran rise_tail integ high_excess from={{ rise_window_end }} to={{ rise_hold_end }}
meas tran fall_tail integ low_excess from={{ fall_window_end }} to={{ fall_hold_end }}
meas tran high_left find high_excess at={{ rise_hold_end }}
meas tran low_left find low_excess at={{ fall_hold_end }}
{% for quantity in ("rise_tail", "fall_tail", "high_left", "low_left") %}
echo "{{ name }}_{{ quantity }} = $&{{ quantity }}"
{% endfor %}
destroy all
quit
.endc
.end
