/* Made-up values for the tests; a cell that the cell table gives an enable arc, written with a
   pad that has no three_state attribute. */
library (z_state_not_three_state) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      function : "c2p";
    }
  }
}
