/* Made-up values for the tests of the core input capacitance check; no number comes from a simulation or the kit. */
library (core_capacitance_femtofarad) {
  capacitive_load_unit (1, ff);
  cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
    }
    pin (c2p) {
      direction : input;
      capacitance : 30;
      rise_capacitance : 30;
      fall_capacitance : 30;
    }
  }
}
