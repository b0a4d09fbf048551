library (verilog_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (hiward_maj3_1) {
    area : 34.4736;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (X) {
      direction output;
      function : "A";
    }
  }
}
