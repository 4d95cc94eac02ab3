/* Core inputs of sg13g2_IOPadTriOut4mA as liberty/trips_nominal.lib wrote them before both levels of
   the other core input were measured (c2p with c2p_en low, c2p_en with c2p low). */
library (core_capacitance_low_state) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.0255068;
      rise_capacitance : 0.0255069;
      fall_capacitance : 0.0255068;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.0274956;
      rise_capacitance : 0.0275031;
      fall_capacitance : 0.027488;
    }
  }
}
