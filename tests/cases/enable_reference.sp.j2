* enable reference {{ cell }} {{ related_pin }} to {{ pin }} at {{ corner.name }}, each edge from the operating point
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
ven {{ related_pin }} 0 pwl(0 0 1 0)
vdata {{ data_pin }} 0 0
cload {{ pin }} 0 {{ load | spice }}
vpull pull 0 pwl(0 0 1 0)
bpull {{ pin }} rail i=v(pull)*(v({{ pin }})-v(rail))
vrail rail 0 0

.option {{ options }}

.control
set num_threads=1
{% for edge in edges %}
echo "trips point {{ edge.name }}"
* c2p at its new level and c2p_en low from the start, pull on at full conductance until it ramps off
alter @vdata[dc] = {{ edge.data | spice }}
alter @vrail[dc] = {{ edge.rail | spice }}
alter @vpull[pwl] = [ 0 {{ pull | spice }} {{ edge.pull_release | spice }} {{ pull | spice }} {{ edge.pull_off | spice }} 0 ]
alter @ven[pwl] = [ 0 0 {{ edge.start | spice }} 0 {{ edge.end | spice }} {{ in_swing | spice }} ]
tran {{ max_step | spice }} {{ edge.stop | spice }} 0 {{ max_step | spice }}
meas tran in_edge when v({{ related_pin }})={{ (in_swing * 0.5) | spice }} rise=1
meas tran out_edge when v({{ pin }})={{ (out_swing * 0.5) | spice }} {{ edge.sense }}=1 td={{ edge.start | spice }}
meas tran first_edge when v({{ pin }})={{ edge.first | spice }} {{ edge.sense }}=1 td={{ edge.start | spice }}
meas tran last_edge when v({{ pin }})={{ edge.last | spice }} {{ edge.sense }}=1 td={{ edge.start | spice }}
meas tran start find v({{ pin }}) at={{ edge.start | spice }}
let delay = out_edge - in_edge
let transition = last_edge - first_edge
echo "{{ edge.name }}_delay = $&delay"
echo "{{ edge.name }}_transition = $&transition"
echo "{{ edge.name }}_start = $&start"
destroy all
{% endfor %}
quit
.endc
.end
