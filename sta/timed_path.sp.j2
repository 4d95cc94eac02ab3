* trips timed path at {{ corner.name }}
{% for line in header %}
{{ line }}
{% endfor %}
.include {{ cell_spice }}
.include {{ netlist }}

{% for line in instances %}
{{ line }}
{% endfor %}
vvss vss 0 0
vvdd vdd 0 {{ corner.vdd }}
viovss iovss 0 0
viovdd iovdd 0 {{ corner.iovdd }}
{% for port, points in sources.items() %}
v{{ port }} {{ port }} 0 pwl({{ points }})
{% endfor %}
{% for port in outputs %}
cload_{{ port }} {{ port }} 0 {{ load | spice }}
{% endfor %}
* each pull is a conductance, which injects no charge as it is switched
{% for pull, points in pulls %}
vpull_{{ pull.port }} pull_{{ pull.port }} 0 pwl({{ points }})
bpull_{{ pull.port }} {{ pull.port }} {{ pull.rail }} i=v(pull_{{ pull.port }})*(v({{ pull.port }})-v({{ pull.rail }}))
{% endfor %}

{{ option_line }}

.control
set num_threads=1
echo "trips point {{ point }}"
tran {{ max_step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
{% for path in paths %}
meas tran {{ path.name }}_clock when v(clk)={{ (corner.vdd / 2) | spice }} rise={{ path.clock_edge }}
meas tran {{ path.name }}_pad when v({{ path.port }})={{ (corner.iovdd / 2) | spice }} cross=1 td={{ path.start | spice }}
meas tran {{ path.name }}_start find v({{ path.port }}) at={{ path.start | spice }}
meas tran {{ path.name }}_end find v({{ path.port }}) at={{ path.end | spice }}
{% endfor %}
quit
.endc
.end
