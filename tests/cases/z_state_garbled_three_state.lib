/* Made-up library for the tests; a three_state string that does not name c2p_en. */
library (z_state_garbled_three_state) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p'";
    }
  }
}
