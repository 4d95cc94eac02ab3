/* Made-up values for the tests of the timed-path check. No table or capacitance here comes from a
   simulation or from the kit's libraries. Every table is flat, so the delay OpenSTA adds at the pad
   is the table's value whatever the slew and load. */
library (timed_path_pads) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("1, 10");
  }
  cell (sg13g2_IOPadTriOut30mA) {
    area : 1;
    pin (c2p) {
      direction : input;
      capacitance : 0.01;
      rise_capacitance : 0.01;
      fall_capacitance : 0.01;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.02;
      rise_capacitance : 0.02;
      fall_capacitance : 0.02;
    }
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (grid_2x2) { values ("2.0, 2.0", "2.0, 2.0"); }
        cell_fall (grid_2x2) { values ("1.5, 1.5", "1.5, 1.5"); }
        rise_transition (grid_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
        fall_transition (grid_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (grid_2x2) { values ("2.5, 2.5", "2.5, 2.5"); }
        cell_fall (grid_2x2) { values ("2.25, 2.25", "2.25, 2.25"); }
        rise_transition (grid_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
        fall_transition (grid_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (grid_2x2) { values ("3.0, 3.0", "3.0, 3.0"); }
        cell_fall (grid_2x2) { values ("3.0, 3.0", "3.0, 3.0"); }
        rise_transition (grid_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
        fall_transition (grid_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
      }
    }
  }
}
