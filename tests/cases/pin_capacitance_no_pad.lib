/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_no_pad) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 0.25;
      rise_capacitance : 0.25;
      fall_capacitance : 0.25;
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.02;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.03;
    }
  }
}
