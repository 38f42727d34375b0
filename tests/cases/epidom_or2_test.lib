/* epidom_or2_test: test library in the format of epidom/liberty.py */
library (epidom_or2_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (epidom_or2_test) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : epidom_or2_test;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (epidom_or2_test) {
    area : 9.072;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (X) {
      direction : output;
      function : "(CLK&(A0|A1))";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0997, 0.102, 0.1043, 0.1066, 0.1089, 0.1112, 0.1135", \
            "0.1207, 0.123, 0.1253, 0.1276, 0.1299, 0.1322, 0.1345", \
            "0.1417, 0.144, 0.1463, 0.1486, 0.1509, 0.1532, 0.1555", \
            "0.1627, 0.165, 0.1673, 0.1696, 0.1719, 0.1742, 0.1765", \
            "0.1837, 0.186, 0.1883, 0.1906, 0.1929, 0.1952, 0.1975", \
            "0.2047, 0.207, 0.2093, 0.2116, 0.2139, 0.2162, 0.2185", \
            "0.2257, 0.228, 0.2303, 0.2326, 0.2349, 0.2372, 0.2395" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0681, 0.07, 0.0719, 0.0738, 0.0757, 0.0776, 0.0795", \
            "0.0851, 0.087, 0.0889, 0.0908, 0.0927, 0.0946, 0.0965", \
            "0.1021, 0.104, 0.1059, 0.1078, 0.1097, 0.1116, 0.1135", \
            "0.1191, 0.121, 0.1229, 0.1248, 0.1267, 0.1286, 0.1305", \
            "0.1361, 0.138, 0.1399, 0.1418, 0.1437, 0.1456, 0.1475", \
            "0.1531, 0.155, 0.1569, 0.1588, 0.1607, 0.1626, 0.1645", \
            "0.1701, 0.172, 0.1739, 0.1758, 0.1777, 0.1796, 0.1815" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.1191, 0.122, 0.1249, 0.1278, 0.1307, 0.1336, 0.1365", \
            "0.1421, 0.145, 0.1479, 0.1508, 0.1537, 0.1566, 0.1595", \
            "0.1651, 0.168, 0.1709, 0.1738, 0.1767, 0.1796, 0.1825", \
            "0.1881, 0.191, 0.1939, 0.1968, 0.1997, 0.2026, 0.2055", \
            "0.2111, 0.214, 0.2169, 0.2198, 0.2227, 0.2256, 0.2285", \
            "0.2341, 0.237, 0.2399, 0.2428, 0.2457, 0.2486, 0.2515", \
            "0.2571, 0.26, 0.2629, 0.2658, 0.2687, 0.2716, 0.2745" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.1396, 0.142, 0.1444, 0.1468, 0.1492, 0.1516, 0.154", \
            "0.1586, 0.161, 0.1634, 0.1658, 0.1682, 0.1706, 0.173", \
            "0.1776, 0.18, 0.1824, 0.1848, 0.1872, 0.1896, 0.192", \
            "0.1966, 0.199, 0.2014, 0.2038, 0.2062, 0.2086, 0.211", \
            "0.2156, 0.218, 0.2204, 0.2228, 0.2252, 0.2276, 0.23", \
            "0.2346, 0.237, 0.2394, 0.2418, 0.2442, 0.2466, 0.249", \
            "0.2536, 0.256, 0.2584, 0.2608, 0.2632, 0.2656, 0.268" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ( \
            "0.241, 0.212, 0.198, 0.205" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ( \
            "0.176, 0.181, 0.169, 0.263" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ( \
            "0.0011, 0.0012, 0.0013, 0.0014, 0.0016, 0.0019, 0.0024" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.031, 0.034, 0.039, 0.044", \
            "0.036, 0.041, 0.045, 0.048", \
            "0.042, 0.046, 0.05, 0.053", \
            "0.047, 0.051, 0.055, 0.058" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.027, 0.018, 0.009, -0.004", \
            "0.022, 0.014, 0.005, -0.008", \
            "0.019, 0.011, 0.002, -0.011", \
            "0.016, 0.007, -0.001, -0.015" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.067, 0.052, 0.043, 0.038", \
            "0.061, 0.049, 0.04, 0.035", \
            "0.057, 0.045, 0.037, 0.032", \
            "0.054, 0.041, 0.033, 0.029" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.013, -0.006, 0.003, 0.012", \
            "-0.009, -0.002, 0.008, 0.017", \
            "-0.005, 0.001, 0.013, 0.021", \
            "-0.003, 0.006, 0.015, 0.024" \
          );
        }
      }
    }
  }
}
