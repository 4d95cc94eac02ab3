/* Made-up values for the tests; the pad drives but has no three_state attribute. */
library (z_state_no_three_state) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
      function : "c2p";
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
}
