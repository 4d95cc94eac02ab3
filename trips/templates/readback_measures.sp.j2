meas tran in_rise when v(pad)={{ (corner.iovdd * 0.5) | spice }} rise=1
meas tran in_fall when v(pad)={{ (corner.iovdd * 0.5) | spice }} fall=1
meas tran out_rise when v(p2c)={{ (corner.vdd * 0.5) | spice }} rise=1
meas tran out_fall when v(p2c)={{ (corner.vdd * 0.5) | spice }} fall=1
meas tran low_rise when v(p2c)={{ (corner.vdd * 0.1) | spice }} rise=1
meas tran high_rise when v(p2c)={{ (corner.vdd * 0.9) | spice }} rise=1
meas tran high_fall when v(p2c)={{ (corner.vdd * 0.9) | spice }} fall=1
meas tran low_fall when v(p2c)={{ (corner.vdd * 0.1) | spice }} fall=1
meas tran settled_high find v(p2c) at={{ fall_start | spice }}
meas tran settled_low find v(p2c) at={{ settle_check | spice }}
let cell_rise = out_rise - in_rise
let cell_fall = out_fall - in_fall
let rise_transition = high_rise - low_rise
let fall_transition = low_fall - high_fall
echo "{{ state }}_cell_rise = $&cell_rise"
echo "{{ state }}_rise_transition = $&rise_transition"
echo "{{ state }}_cell_fall = $&cell_fall"
echo "{{ state }}_fall_transition = $&fall_transition"
echo "{{ state }}_settled_high = $&settled_high"
echo "{{ state }}_settled_low = $&settled_low"
