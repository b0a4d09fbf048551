/* kit-named test library for tests/test_datasheet.py, with constant tables and unequal paths and energies */
library (datasheet_kit_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (kit_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.0005, 0.5");
  }
  power_lut_template (kit_power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.0005, 0.5");
  }
  cell (sg13g2_or2_1) {
    area : 1;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (X) {
      direction : output;
      function : "(A+B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.4, 0.4", "0.4, 0.4");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.11, 0.11", "0.11, 0.11");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.41, 0.41", "0.41, 0.41");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kit_power_2x2) {
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (kit_power_2x2) {
          values ("0.002, 0.002", "0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kit_power_2x2) {
          values ("0.011, 0.011", "0.011, 0.011");
        }
        fall_power (kit_power_2x2) {
          values ("0.012, 0.012", "0.012, 0.012");
        }
      }
    }
  }
  cell (sg13g2_and2_1) {
    area : 2;
    cell_leakage_power : 20;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (X) {
      direction : output;
      function : "(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.31, 0.31", "0.31, 0.31");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.11, 0.11", "0.11, 0.11");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kit_power_2x2) {
          values ("0.003, 0.003", "0.003, 0.003");
        }
        fall_power (kit_power_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kit_power_2x2) {
          values ("0.0031, 0.0031", "0.0031, 0.0031");
        }
        fall_power (kit_power_2x2) {
          values ("0.0041, 0.0041", "0.0041, 0.0041");
        }
      }
    }
  }
  cell (sg13g2_a21o_1) {
    area : 3;
    cell_leakage_power : 30;
    pin (A1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.005;
    }
    pin (X) {
      direction : output;
      function : "((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        when : "!B1";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "A2";
        when : "!B1";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(!A1 * A2)";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.8, 0.8", "0.8, 0.8");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.8, 0.8", "0.8, 0.8");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(A1 * !A2)";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B1";
        when : "(!A1 * !A2)";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.8, 0.8", "0.8, 0.8");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.8, 0.8", "0.8, 0.8");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        cell_rise (kit_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        rise_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (kit_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_transition (kit_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (kit_power_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
        fall_power (kit_power_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (kit_power_2x2) {
          values ("0.007, 0.007", "0.007, 0.007");
        }
        fall_power (kit_power_2x2) {
          values ("0.008, 0.008", "0.008, 0.008");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (kit_power_2x2) {
          values ("0.009, 0.009", "0.009, 0.009");
        }
        fall_power (kit_power_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
  }
}
