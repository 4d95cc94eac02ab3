/* Made-up values for the tests of the pin capacitance check; the file ends inside a group, so it does not parse. */
library (pin_capacitance_unparsed) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadOut16mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.04;
      rise_capacitance : 0.04;
      fall_capacitance : 0.04;
    }
  }
