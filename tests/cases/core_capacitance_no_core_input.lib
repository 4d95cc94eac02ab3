/* Made-up values for the tests of the core input capacitance check; no number comes from a simulation or the kit. */
library (core_capacitance_no_core_input) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 0.2;
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
}
