/* written by hiward.characterise from the schematic netlist of hiward_tmrdfrq_1 on 2026-12-23 */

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
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  power_lut_template (hiward_power_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.18");
  }
  lu_table_template (hiward_constraint_1x1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.3294");
    index_2 ("0.3294");
  }
  cell (hiward_tmrdfrq_1) {
    area : 239.501;
    cell_leakage_power : 1201.43;
    leakage_power () {
      value : 984.857;
      when : "!D&!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 984.856;
      when : "!D&CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1186.81;
      when : "D&!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1003.54;
      when : "D&CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1241.81;
      when : "!D&!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1323.98;
      when : "!D&!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 1241.81;
      when : "!D&CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1356.61;
      when : "!D&CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 1293.11;
      when : "D&!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1269.65;
      when : "D&!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 1260.49;
      when : "D&CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 1269.65;
      when : "D&CLK&RESET_B&Q";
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
      max_capacitance : 0.18;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.318587, 0.373263, 0.462396, 0.707649", \
            "0.353187, 0.40786, 0.496995, 0.742246", \
            "0.428077, 0.482757, 0.571885, 0.817136", \
            "0.575813, 0.630484, 0.719617, 0.964875" \
          );
        }
        rise_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0174291, 0.0824635, 0.208657, 0.562301", \
            "0.0174191, 0.0824615, 0.208658, 0.562295", \
            "0.0174192, 0.0824701, 0.208658, 0.562295", \
            "0.0174204, 0.0824553, 0.208583, 0.562242" \
          );
        }
        cell_fall (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.235706, 0.287732, 0.367695, 0.587334", \
            "0.269413, 0.321436, 0.401403, 0.62102", \
            "0.346018, 0.398031, 0.477967, 0.697578", \
            "0.506749, 0.55874, 0.638668, 0.858182" \
          );
        }
        fall_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0161698, 0.0718251, 0.177854, 0.476193", \
            "0.0161697, 0.0718374, 0.177922, 0.476188", \
            "0.016172, 0.0718741, 0.177766, 0.476189", \
            "0.0161822, 0.0718981, 0.177851, 0.476097" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.169986, 0.222456, 0.302526, 0.522176", \
            "0.20264, 0.255108, 0.335176, 0.554817", \
            "0.268412, 0.32086, 0.400934, 0.620591", \
            "0.388577, 0.441072, 0.521158, 0.740839" \
          );
        }
        fall_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.01644, 0.0722125, 0.177706, 0.476185", \
            "0.0164455, 0.0722141, 0.177707, 0.476137", \
            "0.0164577, 0.0722127, 0.177683, 0.476172", \
            "0.0167029, 0.0721922, 0.17761, 0.47613" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0605057, 0.0610627, 0.0614817, 0.0617172", \
            "0.0598101, 0.0604618, 0.0607576, 0.0610472", \
            "0.0600685, 0.0607324, 0.0610324, 0.0613665", \
            "0.088043, 0.0885785, 0.0888562, 0.0889714" \
          );
        }
        fall_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0571057, 0.0578216, 0.0580681, 0.0583015", \
            "0.0561513, 0.0569857, 0.0571459, 0.0573716", \
            "0.0563931, 0.0571959, 0.0573508, 0.0576069", \
            "0.0619767, 0.0627186, 0.0629676, 0.0632055" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0762448, 0.07694, 0.0771749, 0.0771051", \
            "0.0752376, 0.0760249, 0.0763057, 0.0765426", \
            "0.0751833, 0.0759486, 0.0762194, 0.0764206", \
            "0.0799805, 0.0806291, 0.0808114, 0.0812621" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00649814;
      rise_capacitance : 0.00656343;
      rise_capacitance_range (0.00656343, 0.00656343);
      fall_capacitance : 0.00643285;
      fall_capacitance_range (0.00643285, 0.00643285);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.125");
        }
        fall_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("-0.075");
        }
        fall_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.025");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0208122");
        }
        fall_power (scalar) {
          values ("0.0302516");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 1.263;
      capacitance : 0.00697974;
      rise_capacitance : 0.00697822;
      rise_capacitance_range (0.00687747, 0.00712156);
      fall_capacitance : 0.00698126;
      fall_capacitance_range (0.00697891, 0.00698497);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.135");
        }
        fall_constraint (scalar) {
          values ("0.135");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0216136");
        }
        fall_power (scalar) {
          values ("0.0290176");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00699183;
      rise_capacitance : 0.00698303;
      rise_capacitance_range (0.00698128, 0.00700102);
      fall_capacitance : 0.00700063;
      fall_capacitance_range (0.00696863, 0.00714109);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("-0.025");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.11125");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00665505");
        }
        fall_power (scalar) {
          values ("0.0152719");
        }
      }
    }
  }
}
