/* The cell sg13g2_IOPadTriOut4mA and the header of liberty/trips_nominal.lib as trips characterise --corner nominal
   wrote it at the commit that added this file, with index_2 as the net's total capacitance, the pad's own included.
   Netlist sg13g2_io.sp, SHA-256 0c1b8eb858683a41ceef09f8605792679012b4667ff474bf2f5080496e3ce2aa, as the sign-off simulates it.
*/
library (trips_nominal) {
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
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  define_cell_area (pad_drivers, pad_driver_sites);
  define_cell_area (bond_pads, pad_slots);
  operating_conditions (trips_nominal) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : trips_nominal;
  input_voltage (core) {
    vil : 0;
    vih : 1.2;
    vimin : 0;
    vimax : 1.2;
  }
  input_voltage (pad) {
    vil : 0;
    vih : 3.3;
    vimin : 0;
    vimax : 3.3;
  }
  output_voltage (core) {
    vol : 0;
    voh : 1.2;
    vomin : 0;
    vomax : 1.2;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3.3;
    vomin : 0;
    vomax : 3.3;
  }
  lu_table_template (trips_template_17x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.675032, 0.751122, 0.82756, 0.9, 0.900688, 0.973742, 1.04574, 1.2, 1.5, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.119774, 0.144, 0.192, 0.24");
  }
  lu_table_template (trips_template_7x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 3, 7, 9, 12, 15");
  }

  cell (sg13g2_IOPadTriOut4mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    cell_footprint : "tri_out";
    pad_drivers : 1;
    bond_pads : 1;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      output_voltage : pad;
      drive_current : 4;
      capacitance : 0.109952;
      rise_capacitance : 0.109971;
      fall_capacitance : 0.109933;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.32533, 1.76276, 2.19551, 2.62706, 3.91967, 5.21146", \
            "1.34446, 1.78184, 2.21467, 2.64647, 3.93974, 5.23207", \
            "1.35809, 1.7954, 2.22827, 2.66016, 3.95327, 5.24554", \
            "1.38061, 1.81803, 2.25079, 2.68267, 3.97567, 5.26817", \
            "1.40853, 1.84593, 2.2787, 2.71059, 4.00381, 5.29591", \
            "1.44127, 1.87869, 2.3116, 2.74338, 4.03657, 5.32885", \
            "1.47599, 1.91341, 2.34636, 2.77807, 4.07113, 5.36356" \
          );
        }
        rise_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.93687, 1.82054, 2.71118, 3.60361, 6.28265, 8.9626", \
            "0.936857, 1.82018, 2.7114, 3.60383, 6.28378, 8.96461", \
            "0.936975, 1.82031, 2.71141, 3.60405, 6.28396, 8.96442", \
            "0.936842, 1.82039, 2.71141, 3.60403, 6.28379, 8.964", \
            "0.936992, 1.82045, 2.71141, 3.60404, 6.2833, 8.96463", \
            "0.937011, 1.82038, 2.71106, 3.60409, 6.28354, 8.96436", \
            "0.936881, 1.82039, 2.7113, 3.60409, 6.28389, 8.96496" \
          );
        }
        cell_fall (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.18544, 1.61438, 2.04101, 2.46715, 3.74471, 5.02187", \
            "1.20578, 1.6344, 2.06111, 2.48749, 3.76515, 5.04295", \
            "1.22262, 1.65092, 2.07747, 2.5037, 3.78132, 5.05888", \
            "1.2582, 1.68603, 2.11235, 2.53849, 3.81587, 5.09328", \
            "1.31537, 1.74291, 2.16918, 2.59519, 3.8725, 5.15009", \
            "1.40287, 1.83059, 2.2568, 2.68289, 3.9604, 5.23755", \
            "1.54183, 1.97045, 2.39709, 2.82336, 4.10107, 5.37844" \
          );
        }
        fall_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.846575, 1.66772, 2.49335, 3.31944, 5.79787, 8.27722", \
            "0.846979, 1.66762, 2.4934, 3.31977, 5.7998, 8.2803", \
            "0.84743, 1.66763, 2.49365, 3.31967, 5.79976, 8.27941", \
            "0.848204, 1.66765, 2.49357, 3.31982, 5.79972, 8.28021", \
            "0.848521, 1.6679, 2.49345, 3.31984, 5.79976, 8.27999", \
            "0.84816, 1.66774, 2.49359, 3.31966, 5.79935, 8.27987", \
            "0.84675, 1.66759, 2.49339, 3.32007, 5.79983, 8.28019" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.31372, 1.74979, 2.18208, 2.61339, 3.90574, 5.19741", \
            "1.33264, 1.76889, 2.20129, 2.63279, 3.92498, 5.21658", \
            "1.34643, 1.78268, 2.21506, 2.6464, 3.93933, 5.2308", \
            "1.36864, 1.8049, 2.23733, 2.66887, 3.96138, 5.25356", \
            "1.39693, 1.83315, 2.26559, 2.69696, 3.98961, 5.28168", \
            "1.43081, 1.86695, 2.29955, 2.73097, 4.02362, 5.31576", \
            "1.46586, 1.90203, 2.33445, 2.76581, 4.05892, 5.35112" \
          );
        }
        rise_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.938222, 1.82036, 2.71095, 3.60329, 6.28248, 8.96256", \
            "0.938453, 1.82071, 2.71148, 3.60387, 6.28309, 8.96309", \
            "0.938451, 1.82072, 2.71137, 3.60382, 6.28418, 8.96399", \
            "0.938452, 1.82072, 2.71125, 3.6041, 6.28319, 8.96448", \
            "0.938461, 1.82057, 2.71127, 3.60359, 6.2835, 8.96485", \
            "0.938098, 1.82062, 2.71129, 3.60399, 6.2836, 8.9646", \
            "0.93839, 1.82066, 2.71141, 3.60383, 6.28381, 8.9649" \
          );
        }
        cell_fall (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.16573, 1.59622, 2.02349, 2.44994, 3.7279, 5.00525", \
            "1.18454, 1.6152, 2.04258, 2.46912, 3.74687, 5.02421", \
            "1.19571, 1.62632, 2.05373, 2.48034, 3.7584, 5.0357", \
            "1.21329, 1.64392, 2.07131, 2.49798, 3.77609, 5.05399", \
            "1.23511, 1.66577, 2.09321, 2.51963, 3.79798, 5.07544", \
            "1.26096, 1.69164, 2.11898, 2.54551, 3.82382, 5.10144", \
            "1.28733, 1.71785, 2.14533, 2.57175, 3.85014, 5.12766" \
          );
        }
        fall_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.84525, 1.66735, 2.49269, 3.31867, 5.79761, 8.277", \
            "0.8453, 1.66772, 2.4936, 3.31992, 5.79828, 8.27785", \
            "0.84532, 1.66771, 2.4934, 3.31972, 5.79941, 8.2784", \
            "0.84529, 1.66784, 2.49352, 3.31994, 5.79995, 8.28002", \
            "0.84531, 1.66777, 2.49355, 3.31988, 5.79985, 8.28017", \
            "0.84526, 1.66773, 2.49343, 3.31983, 5.79985, 8.2794", \
            "0.84527, 1.66766, 2.49343, 3.31987, 5.79983, 8.2796" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.76787, 0.76787, 0.76787, 0.76787, 0.76787, 0.76787", \
            "0.79212, 0.79212, 0.79212, 0.79212, 0.79212, 0.79212", \
            "0.80924, 0.80924, 0.80924, 0.80924, 0.80924, 0.80924", \
            "0.83735, 0.83735, 0.83735, 0.83735, 0.83735, 0.83735", \
            "0.87618, 0.87618, 0.87618, 0.87618, 0.87618, 0.87618", \
            "0.9328, 0.9328, 0.9328, 0.9328, 0.9328, 0.9328", \
            "1.01684, 1.01684, 1.01684, 1.01684, 1.01684, 1.01684" \
          );
        }
        rise_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.21615, 0.21615, 0.21615, 0.21615, 0.21615, 0.21615", \
            "0.21615, 0.21615, 0.21615, 0.21615, 0.21615, 0.21615", \
            "0.21616, 0.21616, 0.21616, 0.21616, 0.21616, 0.21616", \
            "0.21616, 0.21616, 0.21616, 0.21616, 0.21616, 0.21616", \
            "0.21617, 0.21617, 0.21617, 0.21617, 0.21617, 0.21617", \
            "0.21618, 0.21618, 0.21618, 0.21618, 0.21618, 0.21618", \
            "0.21618, 0.21618, 0.21618, 0.21618, 0.21618, 0.21618" \
          );
        }
        cell_fall (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.775214, 0.775214, 0.775214, 0.775214, 0.775214, 0.775214", \
            "0.799737, 0.799737, 0.799737, 0.799737, 0.799737, 0.799737", \
            "0.820094, 0.820094, 0.820094, 0.820094, 0.820094, 0.820094", \
            "0.858356, 0.858356, 0.858356, 0.858356, 0.858356, 0.858356", \
            "0.912699, 0.912699, 0.912699, 0.912699, 0.912699, 0.912699", \
            "0.991198, 0.991198, 0.991198, 0.991198, 0.991198, 0.991198", \
            "1.11324, 1.11324, 1.11324, 1.11324, 1.11324, 1.11324" \
          );
        }
        fall_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.274519, 0.274519, 0.274519, 0.274519, 0.274519, 0.274519", \
            "0.274496, 0.274496, 0.274496, 0.274496, 0.274496, 0.274496", \
            "0.274397, 0.274397, 0.274397, 0.274397, 0.274397, 0.274397", \
            "0.274263, 0.274263, 0.274263, 0.274263, 0.274263, 0.274263", \
            "0.273942, 0.273942, 0.273942, 0.273942, 0.273942, 0.273942", \
            "0.274449, 0.274449, 0.274449, 0.274449, 0.274449, 0.274449", \
            "0.274122, 0.274122, 0.274122, 0.274122, 0.274122, 0.274122" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      capacitance : 0.0330716;
      rise_capacitance : 0.0330676;
      fall_capacitance : 0.0330755;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      input_voltage : core;
      capacitance : 0.0341706;
      rise_capacitance : 0.0341734;
      fall_capacitance : 0.0341677;
    }
  }

}
