/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_no_capacitance) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (p2c) {
      direction : output;
    }
    pin (pad) {
      direction : input;
      rise_capacitance : 0.24;
      fall_capacitance : 0.26;
    }
  }
}
