/* The cell sg13g2_IOPadTriOut4mA and the header of liberty/trips_nominal.lib at commit a89a49b, whose drive and enable
   tables take index_2 as the load outside the cell.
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
            "1.37398, 1.81043, 2.24295, 2.67445, 3.96703, 5.2588", \
            "1.39306, 1.82959, 2.26234, 2.69384, 3.98704, 5.27942", \
            "1.40669, 1.84322, 2.27593, 2.70744, 4.00073, 5.29298", \
            "1.42921, 1.86573, 2.29849, 2.72987, 4.02319, 5.31557", \
            "1.45713, 1.89365, 2.32639, 2.75791, 4.0512, 5.34344", \
            "1.48988, 1.92641, 2.35912, 2.79062, 4.08393, 5.37601", \
            "1.52461, 1.96108, 2.39386, 2.82543, 4.11845, 5.41068" \
          );
        }
        rise_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03314, 1.91816, 2.80949, 3.70152, 6.38094, 9.06093", \
            "1.03296, 1.91824, 2.80945, 3.70194, 6.38213, 9.06278", \
            "1.03276, 1.91818, 2.80933, 3.70219, 6.38164, 9.06196", \
            "1.03295, 1.91823, 2.80945, 3.702, 6.38215, 9.06302", \
            "1.03295, 1.91824, 2.80943, 3.70218, 6.38195, 9.0621", \
            "1.03294, 1.91818, 2.80944, 3.70219, 6.38203, 9.06289", \
            "1.03315, 1.91793, 2.80945, 3.70213, 6.38213, 9.06319" \
          );
        }
        cell_fall (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.23283, 1.66133, 2.08788, 2.51401, 3.79151, 5.06871", \
            "1.25314, 1.68145, 2.1081, 2.53432, 3.81189, 5.08976", \
            "1.26992, 1.69793, 2.12445, 2.55042, 3.82822, 5.10571", \
            "1.3054, 1.73289, 2.15927, 2.58538, 3.86292, 5.14034", \
            "1.36254, 1.78983, 2.21609, 2.64208, 3.91945, 5.19675", \
            "1.45006, 1.8775, 2.30378, 2.72978, 4.00724, 5.28421", \
            "1.58919, 2.01744, 2.44411, 2.87026, 4.14786, 5.4252" \
          );
        }
        fall_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.936211, 1.75848, 2.58425, 3.41015, 5.88882, 8.36813", \
            "0.936562, 1.75854, 2.58435, 3.41094, 5.89061, 8.3704", \
            "0.936864, 1.75855, 2.58426, 3.4108, 5.89074, 8.37035", \
            "0.937535, 1.75854, 2.58443, 3.41069, 5.89076, 8.37088", \
            "0.93779, 1.75863, 2.58425, 3.41087, 5.89087, 8.37033", \
            "0.9375, 1.75862, 2.58431, 3.4109, 5.89039, 8.37104", \
            "0.9364, 1.7585, 2.58441, 3.41079, 5.89052, 8.37103" \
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
            "1.36214, 1.79742, 2.22953, 2.66078, 3.95308, 5.24475", \
            "1.38106, 1.81654, 2.24885, 2.67997, 3.9723, 5.26386", \
            "1.39484, 1.83033, 2.26264, 2.69406, 3.98655, 5.27809", \
            "1.41707, 1.85255, 2.28484, 2.71627, 4.00896, 5.30106", \
            "1.44532, 1.88081, 2.31311, 2.74457, 4.03712, 5.3289", \
            "1.47924, 1.91462, 2.34689, 2.77846, 4.07117, 5.36325", \
            "1.51427, 1.94968, 2.38202, 2.81346, 4.10611, 5.39843" \
          );
        }
        rise_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.03419, 1.91814, 2.809, 3.70142, 6.38069, 9.0608", \
            "1.03398, 1.91845, 2.80916, 3.70245, 6.38124, 9.06133", \
            "1.03397, 1.91844, 2.80949, 3.70229, 6.38198, 9.06219", \
            "1.03408, 1.91845, 2.80921, 3.7022, 6.3822, 9.06289", \
            "1.03407, 1.91846, 2.80927, 3.7023, 6.38196, 9.06304", \
            "1.03433, 1.91827, 2.80953, 3.70225, 6.38219, 9.06281", \
            "1.03434, 1.91828, 2.80923, 3.70228, 6.38215, 9.06323" \
          );
        }
        cell_fall (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.21344, 1.64327, 2.0704, 2.49681, 3.77472, 5.05206", \
            "1.23227, 1.66222, 2.08959, 2.51584, 3.79376, 5.07103", \
            "1.24345, 1.67341, 2.10067, 2.52726, 3.80506, 5.08246", \
            "1.26104, 1.69104, 2.11834, 2.54466, 3.82291, 5.10091", \
            "1.28285, 1.71277, 2.14003, 2.56663, 3.84471, 5.12235", \
            "1.3087, 1.73869, 2.16594, 2.59247, 3.87055, 5.14809", \
            "1.33507, 1.76491, 2.19216, 2.61879, 3.89704, 5.17445" \
          );
        }
        fall_transition (trips_template_7x6) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.93531, 1.75803, 2.58348, 3.40951, 5.88847, 8.36787", \
            "0.93537, 1.75853, 2.58445, 3.4104, 5.88918, 8.36872", \
            "0.93537, 1.75863, 2.58433, 3.41086, 5.89052, 8.37041", \
            "0.93534, 1.75843, 2.5843, 3.41076, 5.89062, 8.37155", \
            "0.93536, 1.75856, 2.58435, 3.41055, 5.89068, 8.37081", \
            "0.93535, 1.75863, 2.58433, 3.41047, 5.89067, 8.37105", \
            "0.93532, 1.75847, 2.58443, 3.41067, 5.89079, 8.37107" \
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
