/* Made-up library for the tests; the pad of sg13g2_IOPadTriOut4mA written as in Z while c2p_en is
   high, the opposite of the circuit. */
library (z_state_enable_inverted) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en";
    }
  }
}
