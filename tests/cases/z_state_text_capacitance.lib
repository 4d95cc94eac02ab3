/* Made-up values for the tests; fall_capacitance is not a number. */
library (z_state_text_capacitance) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.2;
      fall_capacitance : 0.2p;
    }
  }
}
