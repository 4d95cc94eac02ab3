/* Synthetic library for the receive deck tests. Every value is made up. Neither cell has an arc from pad to p2c. */
library (receive_deck_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadInOut16mA) {
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en'";
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en'";
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
  }
}
