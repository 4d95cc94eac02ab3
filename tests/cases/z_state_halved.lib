/* The capacitances of z_state_measured.lib halved, so the predicted times are too short. */
library (z_state_halved) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.054986;
      fall_capacitance : 0.0549675;
    }
  }
}
