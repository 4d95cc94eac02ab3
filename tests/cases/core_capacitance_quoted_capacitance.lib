/* Made-up values for the tests of the core input capacitance check; no number comes from a simulation or the kit. */
library (core_capacitance_quoted_capacitance) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadOut16mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.04;
      rise_capacitance : "0.04";
      fall_capacitance : 0.04;
    }
  }
}
