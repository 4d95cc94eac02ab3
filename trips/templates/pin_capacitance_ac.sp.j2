* trips {{ cell }} {{ pin }} AC capacitance at {{ corner.name }}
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
vpin {{ pin }} 0 dc 0 ac 1

{{ option_line }}

.control
set num_threads=1
* ngspice counts source current from the plus node through the source, so the pin draws -i(vpin)
{% for point in points %}
echo "trips point {{ point.name }}"
alter vpin dc = {{ point.bias | spice }}
op
ac lin 1 {{ frequency | spice }} {{ frequency | spice }}
let cap = -imag(i(vpin)) / (2 * pi * {{ frequency | spice }})
echo "cap = $&cap"
destroy all
{% endfor %}
quit
.endc
.end
