/* stand-in filter library for tests/test_datasheet.py, with a high pulse threshold below the low one */
library (hiward_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.004, 0.01, 0.03, 0.08");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.004, 0.01, 0.03, 0.08");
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
    pin (A) {
      direction : input;
      capacitance : 0.00205;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.2345");
        }
        fall_constraint (scalar) {
          values ("0.2412");
        }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("0.300, 0.302, 0.304, 0.306, 0.308", \
                  "0.310, 0.312, 0.314, 0.316, 0.318", \
                  "0.320, 0.322, 0.331, 0.326, 0.328", \
                  "0.330, 0.332, 0.334, 0.336, 0.338", \
                  "0.340, 0.342, 0.344, 0.346, 0.348");
        }
        rise_transition (delay_5x5) {
          values ("0.02, 0.03, 0.04, 0.05, 0.06", \
                  "0.03, 0.04, 0.05, 0.06, 0.07", \
                  "0.04, 0.05, 0.06, 0.07, 0.08", \
                  "0.05, 0.06, 0.07, 0.08, 0.09", \
                  "0.06, 0.07, 0.08, 0.09, 0.10");
        }
        cell_fall (delay_5x5) {
          values ("0.303, 0.305, 0.307, 0.309, 0.311", \
                  "0.313, 0.315, 0.317, 0.319, 0.321", \
                  "0.323, 0.325, 0.337, 0.329, 0.331", \
                  "0.333, 0.335, 0.337, 0.339, 0.341", \
                  "0.343, 0.345, 0.347, 0.349, 0.351");
        }
        fall_transition (delay_5x5) {
          values ("0.02, 0.03, 0.04, 0.05, 0.06", \
                  "0.03, 0.04, 0.05, 0.06, 0.07", \
                  "0.04, 0.05, 0.06, 0.07, 0.08", \
                  "0.05, 0.06, 0.07, 0.08, 0.09", \
                  "0.06, 0.07, 0.08, 0.09, 0.10");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ("0.0061, 0.0062, 0.0063, 0.0064, 0.0065", \
                  "0.0063, 0.0064, 0.0065, 0.0066, 0.0067", \
                  "0.0065, 0.0066, 0.0067, 0.0068, 0.0069", \
                  "0.0067, 0.0068, 0.0069, 0.0070, 0.0071", \
                  "0.0069, 0.0070, 0.0071, 0.0072, 0.0073");
        }
        fall_power (energy_5x5) {
          values ("0.0058, 0.0059, 0.0060, 0.0061, 0.0062", \
                  "0.0060, 0.0061, 0.0062, 0.0063, 0.0064", \
                  "0.0062, 0.0063, 0.0064, 0.0065, 0.0066", \
                  "0.0064, 0.0065, 0.0066, 0.0067, 0.0068", \
                  "0.0066, 0.0067, 0.0068, 0.0069, 0.0070");
        }
      }
    }
  }
}
