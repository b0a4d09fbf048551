/* constraint tables for the lookup tests of tests/test_constraint_slews.py; the recovery template names the constrained pin first */

library (constraint_tables) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (related_first_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  lu_table_template (constrained_first_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  lu_table_template (one_entry) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.3294");
    index_2 ("0.3294");
  }
  cell (hiward_tmrdfrq_1) {
    area : 1;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (related_first_2x2) {
          values ( \
            "0.1, 0.14", \
            "0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (one_entry) {
          values ("0.075");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constrained_first_2x2) {
          values ( \
            "0.5, 0.52", \
            "0.54, 0.6" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
  }
}
