/* Made-up values for the tests; a three-state pad on a cell that the cell table does not hold. */
library (z_state_unknown_cell) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOutNone) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
    }
  }
}
