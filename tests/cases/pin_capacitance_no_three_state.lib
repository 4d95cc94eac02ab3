/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_no_three_state) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      capacitance : 0.11;
      rise_capacitance : 0.11;
      fall_capacitance : 0.11;
    }
  }
}
