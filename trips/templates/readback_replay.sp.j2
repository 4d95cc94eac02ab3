* trips {{ cell }} pad to p2c with c2p_en low, pad replayed from the driven run, at {{ corner.name }}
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
vc2p_en c2p_en 0 0
vc2p c2p 0 0
vpad pad 0 pwl(
{% for time, level in wave %}
+ {{ time | spice }} {{ level | spice }}
{% endfor %}
+ )
cp2c p2c 0 {{ p2c_load | spice }}

{{ option_line }}

.control
set num_threads=1
echo "trips point replayed"
tran {{ max_step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
{% include "readback_measures.sp.j2" %}
quit
.endc
.end
