/* Made-up values for the tests of the pin capacitance check; no number comes from a simulation or the kit. */
library (pin_capacitance_unknown_cell) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadInOut4mA) {
    pin (pad) {
      direction : inout;
      three_state : "c2p_en'";
      capacitance : 0.1;
      rise_capacitance : 0.1;
      fall_capacitance : 0.1;
    }
  }
}
