/* Made-up library for the tests; one three-state cell, with only what the Z-state check reads. */
library (z_state_triout4ma) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
    }
  }
}
