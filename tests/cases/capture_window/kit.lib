/* kit.lib : a kit-style flop with hand-sized tables for the capture window tests */
library (window_kit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.09");
          values ("-0.02, 0.00", "-0.04, -0.02");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.09");
          values ("-0.05, -0.03", "-0.07, -0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.09");
          values ("0.10, 0.06", "0.20, 0.10");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.01, 0.09");
          values ("0.12, 0.08", "0.16, 0.12");
        }
      }
    }
  }
}
