/* Constant delay tables for the timed-path tests; the values are made up */
library (constant_sky130) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (two_by_two) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sky130_fd_sc_hd__inv_2) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.060, 0.060", "0.060, 0.060"); }
        cell_fall (two_by_two) { values ("0.045, 0.045", "0.045, 0.045"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__nand2_1) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.080, 0.080", "0.080, 0.080"); }
        cell_fall (two_by_two) { values ("0.070, 0.070", "0.070, 0.070"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.080, 0.080", "0.080, 0.080"); }
        cell_fall (two_by_two) { values ("0.070, 0.070", "0.070, 0.070"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__nor3_1) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (C) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!(A|B|C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.110, 0.110", "0.110, 0.110"); }
        cell_fall (two_by_two) { values ("0.050, 0.050", "0.050, 0.050"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.120, 0.120", "0.120, 0.120"); }
        cell_fall (two_by_two) { values ("0.055, 0.055", "0.055, 0.055"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.130, 0.130", "0.130, 0.130"); }
        cell_fall (two_by_two) { values ("0.060, 0.060", "0.060, 0.060"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__xor2_1) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (two_by_two) { values ("0.200, 0.200", "0.200, 0.200"); }
        cell_fall (two_by_two) { values ("0.190, 0.190", "0.190, 0.190"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (two_by_two) { values ("0.090, 0.090", "0.090, 0.090"); }
        cell_fall (two_by_two) { values ("0.085, 0.085", "0.085, 0.085"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (two_by_two) { values ("0.100, 0.100", "0.100, 0.100"); }
        cell_fall (two_by_two) { values ("0.095, 0.095", "0.095, 0.095"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (two_by_two) { values ("0.210, 0.210", "0.210, 0.210"); }
        cell_fall (two_by_two) { values ("0.205, 0.205", "0.205, 0.205"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (two_by_two) { values ("0.105, 0.105", "0.105, 0.105"); }
        cell_fall (two_by_two) { values ("0.088, 0.088", "0.088, 0.088"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (two_by_two) { values ("0.115, 0.115", "0.115, 0.115"); }
        cell_fall (two_by_two) { values ("0.098, 0.098", "0.098, 0.098"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__mux2i_1) {
    area : 1;
    pin (A0) { direction : input; capacitance : 0.002; }
    pin (A1) { direction : input; capacitance : 0.002; }
    pin (S) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!((A0&!S)|(A1&S))";
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.075, 0.075", "0.075, 0.075"); }
        cell_fall (two_by_two) { values ("0.072, 0.072", "0.072, 0.072"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (two_by_two) { values ("0.077, 0.077", "0.077, 0.077"); }
        cell_fall (two_by_two) { values ("0.074, 0.074", "0.074, 0.074"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (two_by_two) { values ("0.220, 0.220", "0.220, 0.220"); }
        cell_fall (two_by_two) { values ("0.215, 0.215", "0.215, 0.215"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "A0&!A1";
        cell_rise (two_by_two) { values ("0.125, 0.125", "0.125, 0.125"); }
        cell_fall (two_by_two) { values ("0.122, 0.122", "0.122, 0.122"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "!A0&A1";
        cell_rise (two_by_two) { values ("0.135, 0.135", "0.135, 0.135"); }
        cell_fall (two_by_two) { values ("0.132, 0.132", "0.132, 0.132"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__buf_8) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (two_by_two) { values ("0.040, 0.040", "0.040, 0.040"); }
        cell_fall (two_by_two) { values ("0.042, 0.042", "0.042, 0.042"); }
        rise_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
        fall_transition (two_by_two) { values ("0.025, 0.025", "0.025, 0.025"); }
      }
    }
  }
}
