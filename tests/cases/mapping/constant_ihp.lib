/* Written for the mapping tests with constant tables, not characterised. Areas are the kit LEF cell sizes. */
library (mapping_constant_ihp) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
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
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);

  lu_table_template (constant_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }

  cell (sg13g2_inv_2) {
    area : 7.2576;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        cell_fall (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        rise_transition (constant_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        fall_transition (constant_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
    }
  }

  cell (sg13g2_nand2_1) {
    area : 7.2576;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
        cell_fall (constant_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
        rise_transition (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_transition (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
        cell_fall (constant_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
        rise_transition (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_transition (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
    }
  }

  cell (sg13g2_nor3_1) {
    area : 9.072;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B|C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        cell_fall (constant_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        rise_transition (constant_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_transition (constant_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        cell_fall (constant_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        rise_transition (constant_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_transition (constant_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        cell_fall (constant_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        rise_transition (constant_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_transition (constant_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
    }
  }

  cell (sg13g2_xor2_1) {
    area : 14.5152;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }

  cell (sg13g2_mux2_1) {
    area : 18.144;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "((A0&!S)|(A1&S))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (constant_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }

  cell (sg13g2_buf_8) {
    area : 23.5872;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (constant_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_transition (constant_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
    }
  }
}
