/* Made-up values for the tests; the capacitance unit is not a unit. */
library (z_state_garbled_unit) {
  capacitive_load_unit (1, pfarad);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
}
