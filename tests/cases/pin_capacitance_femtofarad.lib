/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_femtofarad) {
  capacitive_load_unit (1, ff);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 250;
      rise_capacitance : 250;
      fall_capacitance : 250;
    }
  }
}
