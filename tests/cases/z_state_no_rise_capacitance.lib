/* Made-up values for the tests; the three-state pad lacks rise_capacitance. */
library (z_state_no_rise_capacitance) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
}
