/* Synthetic library for tests/test_offgrid.py. Every value is made up for the test.
   One value of the receive cell_rise of sg13g2_IOPadInOut16mA is not a number. */
library (offgrid_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadInOut16mA) {
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("0.07, 0.12, 0.2", \
              "-0.13, -0.0x5, 0.02", \
              "-0.78, -0.7, -0.6");
        }
        rise_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("0.06, 0.16, 0.36", \
              "0.08, 0.17, 0.37", \
              "0.12, 0.2, 0.39");
        }
        cell_fall (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("0.43, 0.5, 0.59", \
              "0.98, 1.05, 1.14", \
              "2.23, 2.3, 2.39");
        }
        fall_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("0.12, 0.19, 0.32", \
              "0.125, 0.195, 0.325", \
              "0.13, 0.2, 0.33");
        }
      }
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("1.1, 1.3, 1.7", \
              "1.2, 1.4, 1.8", \
              "1.5, 1.7, 2.1");
        }
        rise_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("0.5, 0.9, 1.6", \
              "0.55, 0.95, 1.65", \
              "0.6, 1.0, 1.7");
        }
        cell_fall (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("1.0, 1.2, 1.6", \
              "1.1, 1.3, 1.7", \
              "1.4, 1.6, 2.0");
        }
        fall_transition (receive_template) {
          index_1 ("0.12, 1.2, 3.5");
          index_2 ("0.024, 0.096, 0.24");
          values ("0.45, 0.85, 1.55", \
              "0.5, 0.9, 1.6", \
              "0.55, 0.95, 1.65");
        }
      }
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
}
