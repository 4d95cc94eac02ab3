/* Synthetic library for the off-grid check tests. Every value is made up for the test.
   The only enable arc is behind the output pad of sg13g2_IOPadTriOut30mA, and the inout cell has none. */
library (offgrid_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut30mA) {
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.218;
      rise_capacitance : 0.2182;
      fall_capacitance : 0.2178;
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
          values ("0.91, 1.22, 1.73", \
              "0.95, 1.26, 1.77", \
              "1.02, 1.33, 1.84");
        }
        rise_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.3, 0.7, 1.5", \
              "0.31, 0.71, 1.51", \
              "0.32, 0.72, 1.53");
        }
        cell_fall (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.8, 1.05, 1.5", \
              "0.84, 1.09, 1.54", \
              "0.9, 1.15, 1.6");
        }
        fall_transition (pad_template) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("1, 4, 10");
          values ("0.25, 0.62, 1.36", \
              "0.26, 0.63, 1.37", \
              "0.27, 0.64, 1.39");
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
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
}
