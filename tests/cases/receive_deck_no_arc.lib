/* Synthetic library for the receive deck tests. Every value is made up. sg13g2_IOPadInOut30mA has no arc from pad to p2c. */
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
      timing () {
        related_pin : "pad";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.07, 0.22", \
              "-0.14, 0.012", \
              "-0.788812, -0.62");
        }
        rise_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.057, 0.36", \
              "0.08, 0.37", \
              "0.121117, 0.39");
        }
        cell_fall (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.43, 0.59", \
              "0.98, 1.14", \
              "2.22782, 2.39");
        }
        fall_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.12, 0.32", \
              "0.12, 0.32", \
              "0.1324, 0.32");
        }
      }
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
