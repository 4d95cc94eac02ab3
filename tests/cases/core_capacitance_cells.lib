/* Made-up values for the tests of the core input capacitance check; no number comes from a simulation or the kit. */
library (core_capacitance_cells) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 0.2;
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
    pin (p2c) {
      direction : output;
    }
  }
  cell (sg13g2_IOPadOut16mA) {
    pin (pad) {
      direction : output;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.04;
      rise_capacitance : 0.041;
      fall_capacitance : 0.039;
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      capacitance : 0.1;
      rise_capacitance : 0.1;
      fall_capacitance : 0.1;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.025;
      rise_capacitance : 0.025;
      fall_capacitance : 0.025;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.03;
      rise_capacitance : 0.031;
      fall_capacitance : 0.029;
    }
  }
}
