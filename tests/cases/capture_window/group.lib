/* group.lib : ag_dpg and ag_ndetsaff with hand-sized tables for the capture window tests */
library (window_group) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell (ag_dpg) {
    pin (CLK) {
      direction : input;
      capacitance : 0.012;
    }
    pin (PULS) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.05");
          values ("0.40, 0.48", "0.44, 0.52");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.05");
          values ("0.06, 0.10", "0.06, 0.10");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.05");
          values ("0.30, 0.38", "0.34, 0.42");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.05");
          values ("0.04, 0.08", "0.04, 0.08");
        }
      }
    }
  }
  cell (ag_ndetsaff) {
    pin (D) {
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.10");
          index_2 ("0.01, 0.09");
          values ("0.50, 0.54", "0.60, 0.64");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.10");
          index_2 ("0.01, 0.09");
          values ("0.55, 0.55", "0.58, 0.58");
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.10");
          index_2 ("0.01, 0.09");
          values ("0.10, 0.10", "0.14, 0.14");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.10");
          index_2 ("0.01, 0.09");
          values ("0.12, 0.12", "0.12, 0.12");
        }
      }
    }
    pin (PULS) {
      direction : input;
      capacitance : 0.005;
    }
  }
}
