library (sg13g2_io_garbled_pad_drivers) {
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
  operating_conditions (sg13g2_io_garbled_pad_drivers) {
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
  cell (garbled_pad_drivers_pad) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    cell_footprint : "output";
    pad_drivers : one;
    bond_pads : 1;
    pin (pad) {
      direction : output;
      is_pad : true;
      drive_current : 16;
      output_voltage : pad;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
  }
}
