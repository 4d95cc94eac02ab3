/* Synthetic library for tests/test_disable_deck.py. Every value is made up for the test.
   The cell has enable and drive arcs but no disable arc. */
library (disable_deck_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.98, 0.99", \
              "0.99, 1", \
              "1, 1.01");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("1.08, 1.09", \
              "1.09, 1.1", \
              "1.1, 1.11");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.48, 0.49", \
              "0.49, 0.5", \
              "0.5, 0.51");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.48, 0.49", \
              "0.49, 0.5", \
              "0.5, 0.51");
        }
      }
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.98, 0.99", \
              "0.99, 1", \
              "1, 1.01");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("1.08, 1.09", \
              "1.09, 1.1", \
              "1.1, 1.11");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.48, 0.49", \
              "0.49, 0.5", \
              "0.5, 0.51");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.48, 0.49", \
              "0.49, 0.5", \
              "0.5, 0.51");
        }
      }
    }
  }
}
