/* Synthetic library for tests/test_disable_deck.py. The values at index_1 0.17 and index_2 1
   are the check's own ngspice results for sg13g2_IOPadTriOut30mA at nominal; all others are made up. */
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
          values ("1.1891, 1.1991", \
              "1.1991, 1.2091", \
              "1.2091, 1.2191");
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("1.85475, 1.86475", \
              "1.86475, 1.87475", \
              "1.87475, 1.88475");
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("0.47358, 0.48358", \
              "0.47858, 0.48858", \
              "0.48358, 0.49358");
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 15");
          values ("1.13183, 1.14183", \
              "1.13683, 1.14683", \
              "1.14183, 1.15183");
        }
      }
    }
  }
}
