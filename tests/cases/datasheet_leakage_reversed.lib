/* test library for tests/test_datasheet.py, datasheet_typ.lib with its leakage_power groups in reverse order */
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
  cell (hiward_maj3_1) {
    area : 25.4016;
    cell_leakage_power : 135;
    leakage_power () {
      value : 170;
      when : "A&B&C";
    }
    leakage_power () {
      value : 160;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 150;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 140;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 130;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 120;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 110;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 100;
      when : "!A&!B&!C";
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
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0023;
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
            "0.1, 0.101, 0.102, 0.103, 0.104", \
            "0.11, 0.111, 0.112, 0.113, 0.114", \
            "0.12, 0.121, 0.122, 0.123, 0.124", \
            "0.13, 0.131, 0.132, 0.133, 0.134", \
            "0.14, 0.141, 0.142, 0.143, 0.144" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.05, 0.051, 0.052, 0.053, 0.054", \
            "0.06, 0.061, 0.062, 0.063, 0.064", \
            "0.07, 0.071, 0.072, 0.073, 0.074", \
            "0.08, 0.081, 0.082, 0.083, 0.084", \
            "0.09, 0.091, 0.092, 0.093, 0.094" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204", \
            "0.21, 0.211, 0.212, 0.213, 0.214", \
            "0.22, 0.221, 0.222, 0.223, 0.224", \
            "0.23, 0.231, 0.232, 0.233, 0.234", \
            "0.24, 0.241, 0.242, 0.243, 0.244" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104", \
            "0.11, 0.111, 0.112, 0.113, 0.114", \
            "0.12, 0.121, 0.122, 0.123, 0.124", \
            "0.13, 0.131, 0.132, 0.133, 0.134", \
            "0.14, 0.141, 0.142, 0.143, 0.144" \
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
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.15, 0.151, 0.152, 0.153, 0.154", \
            "0.16, 0.161, 0.162, 0.163, 0.164", \
            "0.17, 0.171, 0.172, 0.173, 0.174", \
            "0.18, 0.181, 0.182, 0.183, 0.184", \
            "0.19, 0.191, 0.192, 0.193, 0.194" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.45, 0.451, 0.452, 0.453, 0.454", \
            "0.46, 0.461, 0.462, 0.463, 0.464", \
            "0.47, 0.471, 0.472, 0.473, 0.474", \
            "0.48, 0.481, 0.482, 0.483, 0.484", \
            "0.49, 0.491, 0.492, 0.493, 0.494" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.225, 0.226, 0.227, 0.228, 0.229", \
            "0.235, 0.236, 0.237, 0.238, 0.239", \
            "0.245, 0.246, 0.247, 0.248, 0.249", \
            "0.255, 0.256, 0.257, 0.258, 0.259", \
            "0.265, 0.266, 0.267, 0.268, 0.269" \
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
            "0.35, 0.351, 0.352, 0.353, 0.354", \
            "0.36, 0.361, 0.362, 0.363, 0.364", \
            "0.37, 0.371, 0.372, 0.373, 0.374", \
            "0.38, 0.381, 0.382, 0.383, 0.384", \
            "0.39, 0.391, 0.392, 0.393, 0.394" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.175, 0.176, 0.177, 0.178, 0.179", \
            "0.185, 0.186, 0.187, 0.188, 0.189", \
            "0.195, 0.196, 0.197, 0.198, 0.199", \
            "0.205, 0.206, 0.207, 0.208, 0.209", \
            "0.215, 0.216, 0.217, 0.218, 0.219" \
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
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504", \
            "0.51, 0.511, 0.512, 0.513, 0.514", \
            "0.52, 0.521, 0.522, 0.523, 0.524", \
            "0.53, 0.531, 0.532, 0.533, 0.534", \
            "0.54, 0.541, 0.542, 0.543, 0.544" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.25, 0.251, 0.252, 0.253, 0.254", \
            "0.26, 0.261, 0.262, 0.263, 0.264", \
            "0.27, 0.271, 0.272, 0.273, 0.274", \
            "0.28, 0.281, 0.282, 0.283, 0.284", \
            "0.29, 0.291, 0.292, 0.293, 0.294" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604", \
            "0.61, 0.611, 0.612, 0.613, 0.614", \
            "0.62, 0.621, 0.622, 0.623, 0.624", \
            "0.63, 0.631, 0.632, 0.633, 0.634", \
            "0.64, 0.641, 0.642, 0.643, 0.644" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304", \
            "0.31, 0.311, 0.312, 0.313, 0.314", \
            "0.32, 0.321, 0.322, 0.323, 0.324", \
            "0.33, 0.331, 0.332, 0.333, 0.334", \
            "0.34, 0.341, 0.342, 0.343, 0.344" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          values ( \
            "0.001, 0.00101, 0.00102, 0.00103, 0.00104", \
            "0.0011, 0.00111, 0.00112, 0.00113, 0.00114", \
            "0.0012, 0.00121, 0.00122, 0.00123, 0.00124", \
            "0.0013, 0.00131, 0.00132, 0.00133, 0.00134", \
            "0.0014, 0.00141, 0.00142, 0.00143, 0.00144" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.002, 0.00201, 0.00202, 0.00203, 0.00204", \
            "0.0021, 0.00211, 0.00212, 0.00213, 0.00214", \
            "0.0022, 0.00221, 0.00222, 0.00223, 0.00224", \
            "0.0023, 0.00231, 0.00232, 0.00233, 0.00234", \
            "0.0024, 0.00241, 0.00242, 0.00243, 0.00244" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          values ( \
            "0.003, 0.00301, 0.00302, 0.00303, 0.00304", \
            "0.0031, 0.00311, 0.00312, 0.00313, 0.00314", \
            "0.0032, 0.00321, 0.00322, 0.00323, 0.00324", \
            "0.0033, 0.00331, 0.00332, 0.00333, 0.00334", \
            "0.0034, 0.00341, 0.00342, 0.00343, 0.00344" \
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
        related_pin : "C";
        rise_power (energy_5x5) {
          values ( \
            "0.005, 0.00501, 0.00502, 0.00503, 0.00504", \
            "0.0051, 0.00511, 0.00512, 0.00513, 0.00514", \
            "0.0052, 0.00521, 0.00522, 0.00523, 0.00524", \
            "0.0053, 0.00531, 0.00532, 0.00533, 0.00534", \
            "0.0054, 0.00541, 0.00542, 0.00543, 0.00544" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.006, 0.00601, 0.00602, 0.00603, 0.00604", \
            "0.0061, 0.00611, 0.00612, 0.00613, 0.00614", \
            "0.0062, 0.00621, 0.00622, 0.00623, 0.00624", \
            "0.0063, 0.00631, 0.00632, 0.00633, 0.00634", \
            "0.0064, 0.00641, 0.00642, 0.00643, 0.00644" \
          );
        }
      }
    }
  }
}
