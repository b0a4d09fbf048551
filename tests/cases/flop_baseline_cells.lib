/* written by hiward.liberty of a8310a6, before the flip-flop fields, from baseline_library() in tests/test_flop_models.py */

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
  cell (hiward_maj3_1) {
    area : 47.1744;
    cell_leakage_power : 177.161;
    leakage_power () {
      value : 174.081;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 180.241;
      when : "A&B&C";
    }
    pin (X) {
      direction : "output";
      function : "(A&B)|(B&C)|(C&A)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74" \
          );
        }
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74" \
          );
        }
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74" \
          );
        }
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34" \
          );
        }
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34", \
            "1.4, 1.41, 1.42, 1.43, 1.44", \
            "1.5, 1.51, 1.52, 1.53, 1.54" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34" \
          );
        }
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34", \
            "1.4, 1.41, 1.42, 1.43, 1.44", \
            "1.5, 1.51, 1.52, 1.53, 1.54" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34" \
          );
        }
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34", \
            "1.4, 1.41, 1.42, 1.43, 1.44", \
            "1.5, 1.51, 1.52, 1.53, 1.54" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00305;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0029, 0.0032);
      fall_capacitance : 0.0031;
      fall_capacitance_range (0.003, 0.0033);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00315;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.003, 0.0033);
      fall_capacitance : 0.0032;
      fall_capacitance_range (0.0031, 0.0034);
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00325;
      rise_capacitance : 0.0032;
      rise_capacitance_range (0.0031, 0.0034);
      fall_capacitance : 0.0033;
      fall_capacitance_range (0.0032, 0.0035);
    }
  }
  cell (hiward_filter1_1) {
    area : 18.144;
    cell_leakage_power : 98.375;
    leakage_power () {
      value : 95.5;
      when : "!A";
    }
    leakage_power () {
      value : 101.25;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74" \
          );
        }
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64", \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.7, 0.71, 0.72, 0.73, 0.74", \
            "0.8, 0.81, 0.82, 0.83, 0.84", \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.9, 0.91, 0.92, 0.93, 0.94", \
            "1, 1.01, 1.02, 1.03, 1.04", \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34" \
          );
        }
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "1.1, 1.11, 1.12, 1.13, 1.14", \
            "1.2, 1.21, 1.22, 1.23, 1.24", \
            "1.3, 1.31, 1.32, 1.33, 1.34", \
            "1.4, 1.41, 1.42, 1.43, 1.44", \
            "1.5, 1.51, 1.52, 1.53, 1.54" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00305;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0029, 0.0032);
      fall_capacitance : 0.0031;
      fall_capacitance_range (0.003, 0.0033);
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.2345");
        }
        fall_constraint (scalar) {
          values ("0.2401");
        }
      }
    }
  }
  cell (hiward_tgg_1) {
    area : 30.8448;
    cell_leakage_power : 122.75;
    leakage_power () {
      value : 120;
      when : "!A&!B&!X";
    }
    leakage_power () {
      value : 125.5;
      when : "A&B&X";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
        L H : - : N, \
        H L : - : N, \
        H H : - : H";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (X) {
      direction : "output";
      state_function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05, 0.06, 0.07, 0.08, 0.09", \
            "0.15, 0.16, 0.17, 0.18, 0.19", \
            "0.25, 0.26, 0.27, 0.28, 0.29", \
            "0.35, 0.36, 0.37, 0.38, 0.39", \
            "0.45, 0.46, 0.47, 0.48, 0.49" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05, 0.06, 0.07, 0.08, 0.09", \
            "0.15, 0.16, 0.17, 0.18, 0.19", \
            "0.25, 0.26, 0.27, 0.28, 0.29", \
            "0.35, 0.36, 0.37, 0.38, 0.39", \
            "0.45, 0.46, 0.47, 0.48, 0.49" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05, 0.06, 0.07, 0.08, 0.09", \
            "0.15, 0.16, 0.17, 0.18, 0.19", \
            "0.25, 0.26, 0.27, 0.28, 0.29", \
            "0.35, 0.36, 0.37, 0.38, 0.39", \
            "0.45, 0.46, 0.47, 0.48, 0.49" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.32, 0.33, 0.34", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.6, 0.61, 0.62, 0.63, 0.64" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05, 0.06, 0.07, 0.08, 0.09", \
            "0.15, 0.16, 0.17, 0.18, 0.19", \
            "0.25, 0.26, 0.27, 0.28, 0.29", \
            "0.35, 0.36, 0.37, 0.38, 0.39", \
            "0.45, 0.46, 0.47, 0.48, 0.49" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.001, 0.011, 0.021, 0.031, 0.041", \
            "0.101, 0.111, 0.121, 0.131, 0.141", \
            "0.201, 0.211, 0.221, 0.231, 0.241", \
            "0.301, 0.311, 0.321, 0.331, 0.341", \
            "0.401, 0.411, 0.421, 0.431, 0.441" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.001, 0.011, 0.021, 0.031, 0.041", \
            "0.101, 0.111, 0.121, 0.131, 0.141", \
            "0.201, 0.211, 0.221, 0.231, 0.241", \
            "0.301, 0.311, 0.321, 0.331, 0.341", \
            "0.401, 0.411, 0.421, 0.431, 0.441" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.001, 0.011, 0.021, 0.031, 0.041", \
            "0.101, 0.111, 0.121, 0.131, 0.141", \
            "0.201, 0.211, 0.221, 0.231, 0.241", \
            "0.301, 0.311, 0.321, 0.331, 0.341", \
            "0.401, 0.411, 0.421, 0.431, 0.441" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (hiward_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.001, 0.011, 0.021, 0.031, 0.041", \
            "0.101, 0.111, 0.121, 0.131, 0.141", \
            "0.201, 0.211, 0.221, 0.231, 0.241", \
            "0.301, 0.311, 0.321, 0.331, 0.341", \
            "0.401, 0.411, 0.421, 0.431, 0.441" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00305;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0029, 0.0032);
      fall_capacitance : 0.0031;
      fall_capacitance_range (0.003, 0.0033);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00315;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.003, 0.0033);
      fall_capacitance : 0.0032;
      fall_capacitance_range (0.0031, 0.0034);
    }
  }
}
