/* figures_or2: test library for the constraint, energy and leakage checks */
library (figures_or2) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (figures_or2) {
    area : 9.072;
    cell_leakage_power : 177.5;
    leakage_power () {
      value : 100;
      when : "!CLK&!A0&!A1";
    }
    leakage_power () {
      value : 110;
      when : "!CLK&(A0|A1)";
    }
    leakage_power () {
      value : 300;
      when : "CLK&!A0&!A1";
    }
    leakage_power () {
      value : 200;
      when : "CLK&(A0|A1)";
    }
    pin (X) {
      direction : output;
      function : "(CLK&(A0|A1))";
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1) {
          values ( \
            "0.02, 0.0201, 0.0202, 0.0203, 0.0204, 0.0205, 0.0206", \
            "0.021, 0.0211, 0.0212, 0.0213, 0.0214, 0.0215, 0.0216", \
            "0.022, 0.0221, 0.0222, 0.0223, 0.0224, 0.0225, 0.0226", \
            "0.023, 0.0231, 0.0232, 0.0233, 0.0234, 0.0235, 0.0236", \
            "0.024, 0.0241, 0.0242, 0.0243, 0.0244, 0.0245, 0.0246", \
            "0.025, 0.0251, 0.0252, 0.0253, 0.0254, 0.0255, 0.0256", \
            "0.026, 0.0261, 0.0262, 0.0263, 0.0264, 0.0265, 0.0266" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          values ( \
            "0.01, 0.0101, 0.0102, 0.0103, 0.0104, 0.0105, 0.0106", \
            "0.011, 0.0111, 0.0112, 0.0113, 0.0114, 0.0115, 0.0116", \
            "0.012, 0.0121, 0.0122, 0.0123, 0.0124, 0.0125, 0.0126", \
            "0.013, 0.0131, 0.0132, 0.0133, 0.0134, 0.0135, 0.0136", \
            "0.014, 0.0141, 0.0142, 0.0143, 0.0144, 0.0145, 0.0146", \
            "0.015, 0.0151, 0.0152, 0.0153, 0.0154, 0.0155, 0.0156", \
            "0.016, 0.0161, 0.0162, 0.0163, 0.0164, 0.0165, 0.0166" \
          );
        }
        fall_power (POWER_7x7ds1) {
          values ( \
            "0.04, 0.0401, 0.0402, 0.0403, 0.0404, 0.0405, 0.0406", \
            "0.041, 0.0411, 0.0412, 0.0413, 0.0414, 0.0415, 0.0416", \
            "0.042, 0.0421, 0.0422, 0.0423, 0.0424, 0.0425, 0.0426", \
            "0.043, 0.0431, 0.0432, 0.0433, 0.0434, 0.0435, 0.0436", \
            "0.044, 0.0441, 0.0442, 0.0443, 0.0444, 0.0445, 0.0446", \
            "0.045, 0.0451, 0.0452, 0.0453, 0.0454, 0.0455, 0.0456", \
            "0.046, 0.0461, 0.0462, 0.0463, 0.0464, 0.0465, 0.0466" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ( \
            "0.2, 0.9, 2.1, 4.2" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          values ( \
            "0.3, 0.95, 2.1, 4.2" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.05, 0.45, 1.1, 2.1", \
            "-0.03, -0.2, -0.28, -0.4", \
            "0.09, -0.07, -0.18, -0.3", \
            "0.3, 0.14, 0.03, -0.09" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.05, 0.45, 1.1, 2.1", \
            "-0.03, -0.2, -0.28, -0.4", \
            "0.09, -0.07, -0.18, -0.3", \
            "0.3, 0.14, 0.03, -0.09" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0", \
            "0, 0, 0, 0" \
          );
        }
      }
    }
  }
}
