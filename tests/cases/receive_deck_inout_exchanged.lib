/* Synthetic library for the receive deck tests. The values of the inout case, with the rise and
   fall tables of sg13g2_IOPadInOut16mA exchanged. */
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
          values ("0.430627, 0.59", \
              "0.98, 1.14", \
              "2.23, 2.39");
        }
        rise_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.123165, 0.32", \
              "0.12, 0.32", \
              "0.132, 0.32");
        }
        cell_fall (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.073866, 0.22", \
              "-0.14, 0.012", \
              "-0.79, -0.62");
        }
        fall_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.0565938, 0.36", \
              "0.08, 0.37", \
              "0.121, 0.39");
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
      timing () {
        related_pin : "pad";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.073866, -0.0199", \
              "-0.15, 0.015", \
              "-0.7, -0.6");
        }
        rise_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.0565937, 0.36", \
              "0.08, 0.37", \
              "0.12, 0.39");
        }
        cell_fall (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.43061, 0.6", \
              "1.0, 1.15", \
              "2.3, 2.4");
        }
        fall_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.24");
          values ("0.123148, 0.12", \
              "0.12, 0.32", \
              "0.13, 0.32");
        }
      }
    }
  }
}
