/* hiward_filter1_1 as a buffer of about 0.33 ns that passes no pulse under 0.23 ns high or 0.24 ns low */

library (pulse_filter1) {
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
  operating_conditions (pulse_filter1) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pulse_filter1;
  lu_table_template (hiward_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
  }
  power_lut_template (hiward_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
  }
  cell (hiward_filter1_1) {
    area : 18.144;
    cell_leakage_power : 251.5;
    leakage_power () {
      value : 241;
      when : "!A";
    }
    leakage_power () {
      value : 262;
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
          index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.301, 0.306, 0.311, 0.316, 0.321", \
            "0.311, 0.316, 0.321, 0.326, 0.331", \
            "0.321, 0.326, 0.331, 0.336, 0.341", \
            "0.331, 0.336, 0.341, 0.346, 0.351", \
            "0.341, 0.346, 0.351, 0.356, 0.361" \
          );
        }
        rise_transition (hiward_delay_5x5) {
          index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.022, 0.042, 0.062, 0.082, 0.102", \
            "0.034, 0.054, 0.074, 0.094, 0.114", \
            "0.046, 0.066, 0.086, 0.106, 0.126", \
            "0.058, 0.078, 0.098, 0.118, 0.138", \
            "0.07, 0.09, 0.11, 0.13, 0.15" \
          );
        }
        cell_fall (hiward_delay_5x5) {
          index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.304, 0.309, 0.314, 0.319, 0.324", \
            "0.314, 0.319, 0.324, 0.329, 0.334", \
            "0.324, 0.329, 0.334, 0.339, 0.344", \
            "0.334, 0.339, 0.344, 0.349, 0.354", \
            "0.344, 0.349, 0.354, 0.359, 0.364" \
          );
        }
        fall_transition (hiward_delay_5x5) {
          index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.018, 0.034, 0.05, 0.066, 0.082", \
            "0.028, 0.044, 0.06, 0.076, 0.092", \
            "0.038, 0.054, 0.07, 0.086, 0.102", \
            "0.048, 0.064, 0.08, 0.096, 0.112", \
            "0.058, 0.074, 0.09, 0.106, 0.122" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hiward_power_5x5) {
          index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0061, 0.0062, 0.0063, 0.0064, 0.0065", \
            "0.0063, 0.0064, 0.0065, 0.0066, 0.0067", \
            "0.0065, 0.0066, 0.0067, 0.0068, 0.0069", \
            "0.0067, 0.0068, 0.0069, 0.007, 0.0071", \
            "0.0069, 0.007, 0.0071, 0.0072, 0.0073" \
          );
        }
        fall_power (hiward_power_5x5) {
          index_1 ("0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0058, 0.0059, 0.006, 0.0061, 0.0062", \
            "0.006, 0.0061, 0.0062, 0.0063, 0.0064", \
            "0.0062, 0.0063, 0.0064, 0.0065, 0.0066", \
            "0.0064, 0.0065, 0.0066, 0.0067, 0.0068", \
            "0.0066, 0.0067, 0.0068, 0.0069, 0.007" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.2;
      capacitance : 0.00205;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.002, 0.0022);
      fall_capacitance : 0.002;
      fall_capacitance_range (0.0019, 0.0021);
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.23");
        }
        fall_constraint (scalar) {
          values ("0.24");
        }
      }
    }
  }
}
