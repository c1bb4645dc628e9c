/* Test case written for tests/test_sta_path.py, not a characterised library */
library (reach) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (load_by_slew_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.05");
    index_2 ("0.01, 0.1, 0.58");
  }
  cell (agdomi__probe_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_by_slew_2x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
        rise_transition (load_by_slew_2x3) {
          index_2 ("0.01, 0.1, 0.42");
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
        cell_fall (load_by_slew_2x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
        fall_transition (load_by_slew_2x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06");
        }
      }
    }
  }
}
