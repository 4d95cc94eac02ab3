/* Synthetic library for the off-grid check tests. Every value is made up for the test.
   Both InOut cells have enable and receive arcs, and the pad of sg13g2_IOPadInOut30mA is written as an output. */
library (offgrid_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadInOut16mA) {
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.178;
      rise_capacitance : 0.1783;
      fall_capacitance : 0.1777;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.1, 1.5, 2.3", \
              "1.2, 1.6, 2.4", \
              "1.5, 1.9, 2.7");
        }
        rise_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.5, 1.1, 2.4", \
              "0.55, 1.15, 2.45", \
              "0.6, 1.2, 2.5");
        }
        cell_fall (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.0, 1.4, 2.2", \
              "1.1, 1.5, 2.3", \
              "1.4, 1.8, 2.6");
        }
        fall_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.45, 1.0, 2.2", \
              "0.5, 1.05, 2.25", \
              "0.55, 1.1, 2.3");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.38, 1.79, 2.45", \
              "1.44, 1.84, 2.51", \
              "1.53, 1.94, 2.61");
        }
        rise_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.48, 1.1, 2.38", \
              "0.47, 1.09, 2.39", \
              "0.49, 1.12, 2.4");
        }
        cell_fall (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.05, 1.42, 2.07", \
              "1.1, 1.47, 2.12", \
              "1.18, 1.54, 2.19");
        }
        fall_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.35, 0.94, 2.15", \
              "0.36, 0.95, 2.16", \
              "0.37, 0.97, 2.18");
        }
      }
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
          index_2 ("0.024, 0.096, 0.24");
          values ("0.07, 0.12, 0.2", \
              "-0.13, -0.05, 0.02", \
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
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.236;
      rise_capacitance : 0.2364;
      fall_capacitance : 0.2356;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.1, 1.5, 2.3", \
              "1.2, 1.6, 2.4", \
              "1.5, 1.9, 2.7");
        }
        rise_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.5, 1.1, 2.4", \
              "0.55, 1.15, 2.45", \
              "0.6, 1.2, 2.5");
        }
        cell_fall (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.0, 1.4, 2.2", \
              "1.1, 1.5, 2.3", \
              "1.4, 1.8, 2.6");
        }
        fall_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.45, 1.0, 2.2", \
              "0.5, 1.05, 2.25", \
              "0.55, 1.1, 2.3");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.38, 1.79, 2.45", \
              "1.44, 1.84, 2.51", \
              "1.53, 1.94, 2.61");
        }
        rise_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.48, 1.1, 2.38", \
              "0.47, 1.09, 2.39", \
              "0.49, 1.12, 2.4");
        }
        cell_fall (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("1.05, 1.42, 2.07", \
              "1.1, 1.47, 2.12", \
              "1.18, 1.54, 2.19");
        }
        fall_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.35, 0.94, 2.15", \
              "0.36, 0.95, 2.16", \
              "0.37, 0.97, 2.18");
        }
      }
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
          index_2 ("0.024, 0.096, 0.24");
          values ("0.07, 0.12, 0.2", \
              "-0.13, -0.05, 0.02", \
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
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
}
