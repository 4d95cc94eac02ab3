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
vpin {{ pin }} 0 dc 0 pwl(0 0 {{ cycle_rise }} 0 {{ cycle_high }} {{ swing }} {{ cycle_fall }} {{ swing }} {{ cycle_low }} 0 {{ rise_start }} 0 {{ rise_end }} {{ swing }} {{ fall_start }} {{ swing }} {{ fall_end }} 0)

{{ option_line }}

.control
set num_threads=1
echo "trips point {{ name }}"
tran {{ max_step }} {{ stop }} 0 {{ max_step }}
* ngspice counts source current from the plus node through the source, so the pin draws -i(vpin)
let pin_current = -i(vpin)
meas tran rise_integral integ pin_current from={{ rise_start }} to={{ fall_start }}
meas tran fall_integral integ pin_current from={{ fall_start }} to={{ stop }}
{% for level, outputs in compared.items() %}
{% for output in outputs %}
meas tran {{ output }}_{{ level }}_tran find v({{ output }}) at={{ rise_start if level == "low" else fall_start }}
{% endfor %}
{% endfor %}
echo "{{ name }}_rise_integral = $&rise_integral"
echo "{{ name }}_fall_integral = $&fall_integral"
{% for level, outputs in compared.items() %}
{% for output in outputs %}
echo "{{ name }}_{{ output }}_{{ level }}_tran = $&{{ output }}_{{ level }}_tran"
{% endfor %}
{% endfor %}

* op takes the dc value of vpin, not its pwl value at time 0, so each level gets its own operating point
{% for level, value in levels.items() %}
alter vpin dc = {{ value }}
op
let {{ level }}_dc = -i(vpin)
echo "{{ name }}_{{ level }}_dc = $&{{ level }}_dc"
{% for output in compared.get(level, {}) %}
let {{ output }}_{{ level }}_op = v({{ output }})
echo "{{ name }}_{{ output }}_{{ level }}_op = $&{{ output }}_{{ level }}_op"
{% endfor %}
{% endfor %}
destroy all
quit
.endc
.end
