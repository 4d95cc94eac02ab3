/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_cells) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (p2c) {
      direction : output;
    }
    pin (pad) {
      direction : input;
      capacitance : 0.25;
      rise_capacitance : 0.24;
      fall_capacitance : 0.26;
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.04;
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "!c2p_en";
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.02;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.03;
    }
  }
  cell (sg13g2_IOPadInOut16mA) {
    pin (pad) {
      direction : inout;
      three_state : "c2p_en'";
      capacitance : 0.18;
      rise_capacitance : 0.17;
      fall_capacitance : 0.19;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.02;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : "garbled";
    }
    pin (p2c) {
      direction : output;
    }
  }
}
