/* Two cells on templates of opposite variable order */
library (grids_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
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
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (slew_first_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (load_first_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.02");
    index_2 ("0.05, 0.5, 5.0");
  }
  cell (slew_first_cell) {
    /* a brace in a comment { must not end the cell */
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (slew_first_3x2) {
          index_1 ("0.02, 0.2, 2.0");
          index_2 ("0.003, 0.03");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_rise (slew_first_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (load_first_cell) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "{A&B}";
      timing () {
        related_pin : "B";
        cell_fall (load_first_2x3) {
          index_1 ("0.004, 0.04");
          index_2 ("0.07, 0.7, 7.0");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (load_first_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (slew_first_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
