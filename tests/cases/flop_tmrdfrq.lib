/* written by hiward.liberty from flop_library() in tests/test_flop_models.py */

library (hiward_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  operating_conditions (hiward_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hiward_typ_1p20V_25C;
  lu_table_template (hiward_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (hiward_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (hiward_delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0648, 0.18, 0.3");
  }
  power_lut_template (hiward_power_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0648, 0.18, 0.3");
  }
  lu_table_template (hiward_constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.0186, 0.3294");
  }
  cell (hiward_tmrdfrq_1) {
    area : 98.784;
    cell_leakage_power : 632.875;
    leakage_power () {
      value : 610.5;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 655.25;
      when : "CLK&D&RESET_B&Q";
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (hiward_delay_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.3, 0.31, 0.32, 0.33", \
            "0.4, 0.41, 0.42, 0.43", \
            "0.5, 0.51, 0.52, 0.53", \
            "0.6, 0.61, 0.62, 0.63" \
          );
        }
        rise_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.06, 0.07, 0.08, 0.09", \
            "0.16, 0.17, 0.18, 0.19", \
            "0.26, 0.27, 0.28, 0.29", \
            "0.36, 0.37, 0.38, 0.39" \
          );
        }
        cell_fall (hiward_delay_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.35, 0.36, 0.37, 0.38", \
            "0.45, 0.46, 0.47, 0.48", \
            "0.55, 0.56, 0.57, 0.58", \
            "0.65, 0.66, 0.67, 0.68" \
          );
        }
        fall_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.05, 0.06, 0.07, 0.08", \
            "0.15, 0.16, 0.17, 0.18", \
            "0.25, 0.26, 0.27, 0.28", \
            "0.35, 0.36, 0.37, 0.38" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (hiward_delay_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.25, 0.26, 0.27, 0.28", \
            "0.35, 0.36, 0.37, 0.38", \
            "0.45, 0.46, 0.47, 0.48", \
            "0.55, 0.56, 0.57, 0.58" \
          );
        }
        fall_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.04, 0.05, 0.06, 0.07", \
            "0.14, 0.15, 0.16, 0.17", \
            "0.24, 0.25, 0.26, 0.27", \
            "0.34, 0.35, 0.36, 0.37" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.004, 0.014, 0.024, 0.034", \
            "0.104, 0.114, 0.124, 0.134", \
            "0.204, 0.214, 0.224, 0.234", \
            "0.304, 0.314, 0.324, 0.334" \
          );
        }
        fall_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.0035, 0.0135, 0.0235, 0.0335", \
            "0.1035, 0.1135, 0.1235, 0.1335", \
            "0.2035, 0.2135, 0.2235, 0.2335", \
            "0.3035, 0.3135, 0.3235, 0.3335" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0648, 0.18, 0.3");
          values ( \
            "0.002, 0.012, 0.022, 0.032", \
            "0.102, 0.112, 0.122, 0.132", \
            "0.202, 0.212, 0.222, 0.232", \
            "0.302, 0.312, 0.322, 0.332" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00305;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0029, 0.0032);
      fall_capacitance : 0.0031;
      fall_capacitance_range (0.003, 0.0033);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (hiward_constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.1, 0.11", \
            "0.115, 0.12" \
          );
        }
        fall_constraint (hiward_constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0.13, 0.14", \
            "0.145, 0.15" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hiward_constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "-0.05, -0.04", \
            "-0.035, -0.03" \
          );
        }
        fall_constraint (hiward_constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
            "0, 0.01", \
            "0.015, 0.02" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0012");
        }
        fall_power (scalar) {
          values ("0.0011");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00315;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.003, 0.0033);
      fall_capacitance : 0.0032;
      fall_capacitance_range (0.0031, 0.0034);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.18");
        }
        fall_constraint (scalar) {
          values ("0.21");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0031");
        }
        fall_power (scalar) {
          values ("0.0029");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00325;
      rise_capacitance : 0.0032;
      rise_capacitance_range (0.0031, 0.0034);
      fall_capacitance : 0.0033;
      fall_capacitance_range (0.0032, 0.0035);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.14");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.25");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0008");
        }
        fall_power (scalar) {
          values ("0.0009");
        }
      }
    }
  }
}
