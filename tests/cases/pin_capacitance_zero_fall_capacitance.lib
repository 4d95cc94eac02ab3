/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_zero_fall_capacitance) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 0.25;
      rise_capacitance : 0.25;
      fall_capacitance : 0;
    }
  }
}
