* trips {{ title }} capacitance at {{ corner.name }}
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
vpin {{ pin }} 0 pwl(0 0 {{ cycle_rise }} 0 {{ cycle_high }} {{ swing }} {{ cycle_fall }} {{ swing }} {{ cycle_low }} 0 {{ rise_start }} 0 {{ rise_end }} {{ swing }} {{ fall_start }} {{ swing }} {{ fall_end }} 0)

{{ option_line }}

.control
set num_threads=1
echo "trips point {{ name }}"
tran {{ max_step }} {{ stop }} 0 {{ max_step }}
* ngspice counts source current from the plus node through the source, so the pin draws -i(vpin)
let pin_current = -i(vpin)
meas tran steady_low avg pin_current from={{ steady_low_start }} to={{ rise_start }}
meas tran steady_high avg pin_current from={{ steady_high_start }} to={{ fall_start }}
meas tran end_low avg pin_current from={{ end_low_start }} to={{ fall_window_end }}
meas tran late_low avg pin_current from={{ late_low_start }} to={{ stop }}
meas tran rise_integral integ pin_current from={{ rise_start }} to={{ fall_start }}
meas tran fall_integral integ pin_current from={{ fall_start }} to={{ fall_window_end }}
{% for quantity in quantities %}
echo "{{ name }}_{{ quantity }} = $&{{ quantity }}"
{% endfor %}
destroy all
quit
.endc
.end
