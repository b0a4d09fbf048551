/* test library for tests/test_verilog.py, 4 by 4 tables whose table point is the upper middle entry */
library (verilog_maj3) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2");
    index_2 ("0.002, 0.005, 0.01, 0.02");
  }
  cell (hiward_maj3_1) {
    area : 34.4736;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0033;
    }
    pin (X) {
      direction : output;
      function : "(A&B)|(B&C)|(C&A)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ( \
            "0.122, 0.123, 0.124, 0.125", \
            "0.132, 0.133, 0.134, 0.135", \
            "0.142, 0.143, 0.144, 0.145", \
            "0.152, 0.153, 0.154, 0.155" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "0.042, 0.043, 0.044, 0.045", \
            "0.052, 0.053, 0.054, 0.055", \
            "0.062, 0.063, 0.064, 0.065", \
            "0.072, 0.073, 0.074, 0.075" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "0.222, 0.223, 0.224, 0.225", \
            "0.232, 0.233, 0.234, 0.235", \
            "0.242, 0.243, 0.244, 0.245", \
            "0.252, 0.253, 0.254, 0.255" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "0.052, 0.053, 0.054, 0.055", \
            "0.062, 0.063, 0.064, 0.065", \
            "0.072, 0.073, 0.074, 0.075", \
            "0.082, 0.083, 0.084, 0.085" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ( \
            "0.322, 0.323, 0.324, 0.325", \
            "0.332, 0.333, 0.334, 0.335", \
            "0.342, 0.343, 0.344, 0.345", \
            "0.352, 0.353, 0.354, 0.355" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "0.042, 0.043, 0.044, 0.045", \
            "0.052, 0.053, 0.054, 0.055", \
            "0.062, 0.063, 0.064, 0.065", \
            "0.072, 0.073, 0.074, 0.075" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "0.422, 0.423, 0.424, 0.425", \
            "0.432, 0.433, 0.434, 0.435", \
            "0.442, 0.443, 0.444, 0.445", \
            "0.452, 0.453, 0.454, 0.455" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "0.052, 0.053, 0.054, 0.055", \
            "0.062, 0.063, 0.064, 0.065", \
            "0.072, 0.073, 0.074, 0.075", \
            "0.082, 0.083, 0.084, 0.085" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x4) {
          values ( \
            "0.522, 0.523, 0.524, 0.525", \
            "0.532, 0.533, 0.534, 0.535", \
            "0.542, 0.543, 0.544, 0.545", \
            "0.552, 0.553, 0.554, 0.555" \
          );
        }
        rise_transition (delay_4x4) {
          values ( \
            "0.042, 0.043, 0.044, 0.045", \
            "0.052, 0.053, 0.054, 0.055", \
            "0.062, 0.063, 0.064, 0.065", \
            "0.072, 0.073, 0.074, 0.075" \
          );
        }
        cell_fall (delay_4x4) {
          values ( \
            "0.622, 0.623, 0.624, 0.625", \
            "0.632, 0.633, 0.634, 0.635", \
            "0.642, 0.643, 0.644, 0.645", \
            "0.652, 0.653, 0.654, 0.655" \
          );
        }
        fall_transition (delay_4x4) {
          values ( \
            "0.052, 0.053, 0.054, 0.055", \
            "0.062, 0.063, 0.064, 0.065", \
            "0.072, 0.073, 0.074, 0.075", \
            "0.082, 0.083, 0.084, 0.085" \
          );
        }
      }
    }
  }
}
