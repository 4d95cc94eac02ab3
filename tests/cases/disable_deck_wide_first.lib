/* Synthetic library for tests/test_disable_deck.py. Every value is made up for the test.
   The second cell differs more in nanoseconds, the first relative to the mean. */
library (disable_deck_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut30mA) {
    pin (pad) {
      direction : output;
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.78, 0.79", \
              "0.79, 0.8", \
              "0.8, 0.81");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("1.18, 1.19", \
              "1.19, 1.2", \
              "1.2, 1.21");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.39, 0.4", \
              "0.395, 0.405", \
              "0.4, 0.41");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.89, 0.9", \
              "0.895, 0.905", \
              "0.9, 0.91");
        }
      }
    }
  }
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "!c2p_en";
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("3.48, 3.49", \
              "3.49, 3.5", \
              "3.5, 3.51");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("2.98, 2.99", \
              "2.99, 3", \
              "3, 3.01");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.49, 0.5", \
              "0.495, 0.505", \
              "0.5, 0.51");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.59, 0.6", \
              "0.595, 0.605", \
              "0.6, 0.61");
        }
      }
    }
  }
}
