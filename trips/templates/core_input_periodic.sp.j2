* trips {{ cell }} {{ pin }} periodic core input current at {{ corner.name }}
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
{% for name, level in side_pins.items() %}
v{{ name }} {{ name }} 0 {{ level | spice }}
{% endfor %}
vpin {{ pin }} 0 pwl(
{% for time, level in wave %}
+ {{ time | spice }} {{ level | spice }}
{% endfor %}
+ )

{{ option_line }}

.control
set num_threads=1
echo "trips point {{ name }}"
save vpin#branch
tran {{ max_step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
* the pin draws the current that leaves vpin at its plus node
let pin_current = -i(vpin)
{% for window in windows %}
meas tran {{ window.name }} avg pin_current from={{ window.start | spice }} to={{ window.end | spice }}
{% endfor %}
{% for window in windows %}
echo "{{ window.name }} = $&{{ window.name }}"
{% endfor %}
destroy all
quit
.endc
.end
