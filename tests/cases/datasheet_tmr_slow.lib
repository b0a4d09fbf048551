/* written by hiward.characterise from the schematic netlist of hiward_tmrdfrq_1 on 2026-12-23 */

library (hiward_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hiward_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : hiward_slow_1p08V_125C;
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
    cell_leakage_power : 5421.52;
    leakage_power () {
      value : 3450.54;
      when : "!D&!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3450.54;
      when : "!D&CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 6047.39;
      when : "D&!CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 3581.84;
      when : "D&CLK&!RESET_B&!Q";
    }
    leakage_power () {
      value : 5063.26;
      when : "!D&!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 6332.83;
      when : "!D&!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 5063.26;
      when : "!D&CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 7227.29;
      when : "!D&CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 6089.01;
      when : "D&!CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 6778.83;
      when : "D&!CLK&RESET_B&Q";
    }
    leakage_power () {
      value : 5194.57;
      when : "D&CLK&RESET_B&!Q";
    }
    leakage_power () {
      value : 6778.83;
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
            "0.507703, 0.593019, 0.732424, 1.1164", \
            "0.543311, 0.628627, 0.768031, 1.15201", \
            "0.641426, 0.726742, 0.86614, 1.25012", \
            "0.860432, 0.945748, 1.08515, 1.46914" \
          );
        }
        rise_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0273263, 0.12786, 0.323012, 0.870307", \
            "0.0273263, 0.12786, 0.32301, 0.870307", \
            "0.0273264, 0.12786, 0.322981, 0.870307", \
            "0.0273267, 0.127859, 0.323119, 0.870287" \
          );
        }
        cell_fall (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.375045, 0.460661, 0.595546, 0.966912", \
            "0.41016, 0.495771, 0.630615, 1.00199", \
            "0.507395, 0.592983, 0.727825, 1.0991", \
            "0.740125, 0.825665, 0.960435, 1.33161" \
          );
        }
        fall_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0261172, 0.119555, 0.297664, 0.798935", \
            "0.02611, 0.119541, 0.297664, 0.798935", \
            "0.0261185, 0.119578, 0.297754, 0.798936", \
            "0.0261316, 0.119565, 0.297565, 0.798864" \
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
            "0.266379, 0.352707, 0.487733, 0.859148", \
            "0.301011, 0.387337, 0.522353, 0.893779", \
            "0.389194, 0.475485, 0.610499, 0.981915", \
            "0.56952, 0.655802, 0.790822, 1.16226" \
          );
        }
        fall_transition (hiward_delay_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0265647, 0.120026, 0.297905, 0.798933", \
            "0.0265728, 0.120025, 0.297816, 0.798925", \
            "0.0265834, 0.120026, 0.297806, 0.798883", \
            "0.0267624, 0.119999, 0.29765, 0.798855" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0483014, 0.0488605, 0.0491207, 0.0494052", \
            "0.047817, 0.0483029, 0.0485877, 0.0488004", \
            "0.0475138, 0.0481032, 0.0484073, 0.0486659", \
            "0.0672117, 0.0677696, 0.0681542, 0.068546" \
          );
        }
        fall_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.045342, 0.0459626, 0.04617, 0.0463606", \
            "0.0447506, 0.0453808, 0.0455755, 0.0457767", \
            "0.0443263, 0.0449548, 0.0451622, 0.0453665", \
            "0.0459474, 0.0466021, 0.046573, 0.0469781" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (hiward_power_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.18");
          values ( \
            "0.0601824, 0.0608406, 0.0610931, 0.0614847", \
            "0.0595498, 0.0602232, 0.06048, 0.060619", \
            "0.0589896, 0.0596646, 0.0598682, 0.0601469", \
            "0.0598514, 0.060578, 0.0608211, 0.0613067" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00610973;
      rise_capacitance : 0.00617555;
      rise_capacitance_range (0.00617555, 0.00617555);
      fall_capacitance : 0.00604392;
      fall_capacitance_range (0.00604392, 0.00604392);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.18125");
        }
        fall_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.0875");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("-0.125");
        }
        fall_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0167158");
        }
        fall_power (scalar) {
          values ("0.0236327");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 1.263;
      capacitance : 0.00661384;
      rise_capacitance : 0.00661047;
      rise_capacitance_range (0.00638005, 0.00678976);
      fall_capacitance : 0.00661722;
      fall_capacitance_range (0.00654481, 0.006628);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.20625");
        }
        fall_constraint (scalar) {
          values ("0.1825");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.0168214");
        }
        fall_power (scalar) {
          values ("0.0222683");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00662097;
      rise_capacitance : 0.00660924;
      rise_capacitance_range (0.00653388, 0.00662251);
      fall_capacitance : 0.00663269;
      fall_capacitance_range (0.00650907, 0.00686157);
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("0.075");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (hiward_constraint_1x1) {
          index_1 ("0.3294");
          index_2 ("0.3294");
          values ("-0.05");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.15875");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00482093");
        }
        fall_power (scalar) {
          values ("0.0113406");
        }
      }
    }
  }
}
