/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_no_unit) {
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 0.25;
      rise_capacitance : 0.25;
      fall_capacitance : 0.25;
    }
  }
}
