/* a three-state pad whose enable is active low: pad is in Z while c2p_en is high; the table values are placeholders */
library (sg13g2_io_active_low_enable) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  define_cell_area (pad_drivers, pad_driver_sites);
  define_cell_area (bond_pads, pad_slots);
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
  operating_conditions (sg13g2_io_active_low_enable) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.3;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.3;
    vomin : 0;
  }
  lu_table_template (enable_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("1, 2");
  }
  cell (active_low_pad) {
    pad_cell : true;
    area : 14400;
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en";
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        cell_rise (enable_template) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
