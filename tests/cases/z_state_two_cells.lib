/* Made-up values for the tests; two three-state cells and an input pad. */
library (z_state_two_cells) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      direction : inout;
      three_state : "c2p_en'";
    }
  }
}
