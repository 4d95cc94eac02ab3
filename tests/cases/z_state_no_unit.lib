/* Made-up values for the tests; the library gives no capacitance unit. */
library (z_state_no_unit) {
  time_unit : "1ns";
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.2;
      fall_capacitance : 0.2;
    }
  }
}
