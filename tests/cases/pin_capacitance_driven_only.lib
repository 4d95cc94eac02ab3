/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_driven_only) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.04;
    }
  }
}
