/* Made-up library for the tests; one three-state cell written twice. */
library (z_state_cell_twice) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "!c2p_en";
    }
  }
}
