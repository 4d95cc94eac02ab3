/* Library values of the pad of sg13g2_IOPadInOut30mA at nominal from liberty/trips_nominal.lib,
   the charge over the swing that the characteriser writes, with only what the tests read. */
library (z_state_inout30ma) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      direction : inout;
      three_state : "c2p_en'";
      capacitance : 0.236043;
      rise_capacitance : 0.236047;
      fall_capacitance : 0.236039;
    }
  }
}
