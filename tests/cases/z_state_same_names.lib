/* Made-up values for the tests; two cell names that differ only where figure names allow no
   such character. */
library (z_state_same_names) {
  capacitive_load_unit (1, pf);
  cell ("pad-cell") {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
  cell ("pad.cell") {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.3;
      fall_capacitance : 0.3;
    }
  }
}
