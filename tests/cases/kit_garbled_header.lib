library (sg13g2_io_garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf;
  time_unit : "1ns"
  voltage_map (vdd 1.2);
