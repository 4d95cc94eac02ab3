/* Made-up values for the tests; the capacitance unit is one of time. */
library (z_state_time_unit) {
  capacitive_load_unit (1, ns);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
}
