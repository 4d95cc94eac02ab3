/* Pad capacitance of sg13g2_IOPadTriOut4mA at the nominal corner, measured with
   trips.capacitance.measure_pin_capacitance on the errata netlist with c2p_en and c2p at 0 V.
   The cell carries only what the Z-state check reads. */
library (z_state_measured) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadTriOut4mA) {
    pin (pad) {
      direction : output;
      three_state : "c2p_en'";
      rise_capacitance : 0.109972;
      fall_capacitance : 0.109935;
    }
  }
}
