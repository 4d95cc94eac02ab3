/* Made-up values for the tests; two three-state cells in a library counted in fF, and one
   cell without a three-state pad, which the check leaves out. */
library (z_state_femtofarads) {
  capacitive_load_unit (1, ff);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 100;
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 150;
      fall_capacitance : 140;
    }
  }
  cell (sg13g2_IOPadTriOut30mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 250;
      fall_capacitance : 260;
    }
  }
}
