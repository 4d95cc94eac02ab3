/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_inout_as_output) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadInOut16mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      capacitance : 0.18;
      rise_capacitance : 0.18;
      fall_capacitance : 0.18;
    }
  }
}
