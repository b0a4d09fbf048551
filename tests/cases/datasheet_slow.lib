/* test library for tests/test_datasheet.py, with unequal entries around the middle point */
library (hiward_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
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
  cell (hiward_maj3_1) {
    area : 25.4016;
    cell_leakage_power : 270;
    leakage_power () {
      value : 200;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 220;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 240;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 260;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 280;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 300;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 320;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 340;
      when : "A&B&C";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (X) {
      direction : output;
      function : "(A&B)|(B&C)|(C&A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204", \
            "0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.22, 0.221, 0.222, 0.223, 0.224", \
            "0.23, 0.231, 0.232, 0.233, 0.234", \
            "0.24, 0.241, 0.242, 0.243, 0.244" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104", \
            "0.11, 0.111, 0.112, 0.113, 0.114", \
            "0.12, 0.121, 0.122, 0.123, 0.124", \
            "0.13, 0.131, 0.132, 0.133, 0.134", \
            "0.14, 0.141, 0.142, 0.143, 0.144" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404", \
            "0.41, 0.411, 0.412, 0.413, 0.414", \
            "0.42, 0.421, 0.422, 0.423, 0.424", \
            "0.43, 0.431, 0.432, 0.433, 0.434", \
            "0.44, 0.441, 0.442, 0.443, 0.444" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204", \
            "0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.22, 0.221, 0.222, 0.223, 0.224", \
            "0.23, 0.231, 0.232, 0.233, 0.234", \
            "0.24, 0.241, 0.242, 0.243, 0.244" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A&!C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604", \
            "0.61, 0.611, 0.612, 0.613, 0.614", \
            "0.62, 0.621, 0.622, 0.623, 0.624", \
            "0.63, 0.631, 0.632, 0.633, 0.634", \
            "0.64, 0.641, 0.642, 0.643, 0.644" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.9, 0.901, 0.902, 0.903, 0.904", \
            "0.91, 0.911, 0.912, 0.913, 0.914", \
            "0.92, 0.921, 0.922, 0.923, 0.924", \
            "0.93, 0.931, 0.932, 0.933, 0.934", \
            "0.94, 0.941, 0.942, 0.943, 0.944" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.45, 0.451, 0.452, 0.453, 0.454", \
            "0.46, 0.461, 0.462, 0.463, 0.464", \
            "0.47, 0.471, 0.472, 0.473, 0.474", \
            "0.48, 0.481, 0.482, 0.483, 0.484", \
            "0.49, 0.491, 0.492, 0.493, 0.494" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A&C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.7, 0.701, 0.702, 0.703, 0.704", \
            "0.71, 0.711, 0.712, 0.713, 0.714", \
            "0.72, 0.721, 0.722, 0.723, 0.724", \
            "0.73, 0.731, 0.732, 0.733, 0.734", \
            "0.74, 0.741, 0.742, 0.743, 0.744" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.35, 0.351, 0.352, 0.353, 0.354", \
            "0.36, 0.361, 0.362, 0.363, 0.364", \
            "0.37, 0.371, 0.372, 0.373, 0.374", \
            "0.38, 0.381, 0.382, 0.383, 0.384", \
            "0.39, 0.391, 0.392, 0.393, 0.394" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.8, 0.801, 0.802, 0.803, 0.804", \
            "0.81, 0.811, 0.812, 0.813, 0.814", \
            "0.82, 0.821, 0.822, 0.823, 0.824", \
            "0.83, 0.831, 0.832, 0.833, 0.834", \
            "0.84, 0.841, 0.842, 0.843, 0.844" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404", \
            "0.41, 0.411, 0.412, 0.413, 0.414", \
            "0.42, 0.421, 0.422, 0.423, 0.424", \
            "0.43, 0.431, 0.432, 0.433, 0.434", \
            "0.44, 0.441, 0.442, 0.443, 0.444" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "1, 1.001, 1.002, 1.003, 1.004", \
            "1.01, 1.011, 1.012, 1.013, 1.014", \
            "1.02, 1.021, 1.022, 1.023, 1.024", \
            "1.03, 1.031, 1.032, 1.033, 1.034", \
            "1.04, 1.041, 1.042, 1.043, 1.044" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504", \
            "0.51, 0.511, 0.512, 0.513, 0.514", \
            "0.52, 0.521, 0.522, 0.523, 0.524", \
            "0.53, 0.531, 0.532, 0.533, 0.534", \
            "0.54, 0.541, 0.542, 0.543, 0.544" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "1.2, 1.201, 1.202, 1.203, 1.204", \
            "1.21, 1.211, 1.212, 1.213, 1.214", \
            "1.22, 1.221, 1.222, 1.223, 1.224", \
            "1.23, 1.231, 1.232, 1.233, 1.234", \
            "1.24, 1.241, 1.242, 1.243, 1.244" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604", \
            "0.61, 0.611, 0.612, 0.613, 0.614", \
            "0.62, 0.621, 0.622, 0.623, 0.624", \
            "0.63, 0.631, 0.632, 0.633, 0.634", \
            "0.64, 0.641, 0.642, 0.643, 0.644" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.002, 0.00201, 0.00202, 0.00203, 0.00204", \
            "0.0021, 0.00211, 0.00212, 0.00213, 0.00214", \
            "0.0022, 0.00221, 0.00222, 0.00223, 0.00224", \
            "0.0023, 0.00231, 0.00232, 0.00233, 0.00234", \
            "0.0024, 0.00241, 0.00242, 0.00243, 0.00244" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.004, 0.00401, 0.00402, 0.00403, 0.00404", \
            "0.0041, 0.00411, 0.00412, 0.00413, 0.00414", \
            "0.0042, 0.00421, 0.00422, 0.00423, 0.00424", \
            "0.0043, 0.00431, 0.00432, 0.00433, 0.00434", \
            "0.0044, 0.00441, 0.00442, 0.00443, 0.00444" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.006, 0.00601, 0.00602, 0.00603, 0.00604", \
            "0.0061, 0.00611, 0.00612, 0.00613, 0.00614", \
            "0.0062, 0.00621, 0.00622, 0.00623, 0.00624", \
            "0.0063, 0.00631, 0.00632, 0.00633, 0.00634", \
            "0.0064, 0.00641, 0.00642, 0.00643, 0.00644" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.008, 0.00801, 0.00802, 0.00803, 0.00804", \
            "0.0081, 0.00811, 0.00812, 0.00813, 0.00814", \
            "0.0082, 0.00821, 0.00822, 0.00823, 0.00824", \
            "0.0083, 0.00831, 0.00832, 0.00833, 0.00834", \
            "0.0084, 0.00841, 0.00842, 0.00843, 0.00844" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          values ( \
            "0.01, 0.01001, 0.01002, 0.01003, 0.01004", \
            "0.0101, 0.01011, 0.01012, 0.01013, 0.01014", \
            "0.0102, 0.01021, 0.01022, 0.01023, 0.01024", \
            "0.0103, 0.01031, 0.01032, 0.01033, 0.01034", \
            "0.0104, 0.01041, 0.01042, 0.01043, 0.01044" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.012, 0.01201, 0.01202, 0.01203, 0.01204", \
            "0.0121, 0.01211, 0.01212, 0.01213, 0.01214", \
            "0.0122, 0.01221, 0.01222, 0.01223, 0.01224", \
            "0.0123, 0.01231, 0.01232, 0.01233, 0.01234", \
            "0.0124, 0.01241, 0.01242, 0.01243, 0.01244" \
          );
        }
      }
    }
  }
}
