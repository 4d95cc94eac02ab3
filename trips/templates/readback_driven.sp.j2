* trips {{ cell }} pad to p2c with c2p_en high at {{ corner.name }}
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
vc2p_en c2p_en 0 {{ corner.vdd }}
vc2p c2p 0 pwl(0 0 {{ rise_start | spice }} 0 {{ rise_end | spice }} {{ corner.vdd }} {{ fall_start | spice }} {{ corner.vdd }} {{ fall_end | spice }} 0)
cpad pad 0 {{ pad_load | spice }}
cp2c p2c 0 {{ p2c_load | spice }}

{{ option_line }}

.control
set num_threads=1
echo "trips point driven"
tran {{ max_step | spice }} {{ stop | spice }} 0 {{ max_step | spice }}
{% include "readback_measures.sp.j2" %}
meas tran pad_high find v(pad) at={{ fall_start | spice }}
meas tran pad_low find v(pad) at={{ settle_check | spice }}
meas tran pad_low_rise when v(pad)={{ (corner.iovdd * 0.1) | spice }} rise=1
meas tran pad_high_rise when v(pad)={{ (corner.iovdd * 0.9) | spice }} rise=1
meas tran pad_high_fall when v(pad)={{ (corner.iovdd * 0.9) | spice }} fall=1
meas tran pad_low_fall when v(pad)={{ (corner.iovdd * 0.1) | spice }} fall=1
let pad_rise_transition = pad_high_rise - pad_low_rise
let pad_fall_transition = pad_low_fall - pad_high_fall
echo "driven_pad_high = $&pad_high"
echo "driven_pad_low = $&pad_low"
echo "driven_pad_rise_transition = $&pad_rise_transition"
echo "driven_pad_fall_transition = $&pad_fall_transition"
* the pad waveform at every time point, replayed with c2p_en low
set width=200
set nobreak
set numdgt=12
echo "trips wave begin"
print time v(pad)
echo "trips wave end"
quit
.endc
.end
