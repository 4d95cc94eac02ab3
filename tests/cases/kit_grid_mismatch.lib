library (sg13g2_io_grid_mismatch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (sg13g2_io_grid_mismatch) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.2;
    vimin : 0;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("1, 10");
  }
  cell (grid_mismatch_buffer) {
    pin (a) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (y) {
      direction : output;
      function : "a";
      related_power_pin : vdd;
      related_ground_pin : vss;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("1, 2", "3, 4");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.1, 1");
          index_2 ("1, 20");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
