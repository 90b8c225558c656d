/* swapped_axes.lib : the constraints of good.lib with D slew as index_1 */
library (capture_swapped_axes) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  cell (ag_ndetsaff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.02, 0.08, 0.3");
          values ( \
            "0.1, 0.12, 0.2", \
            "0.11, 0.132, 0.215", \
            "0.15, 0.18, 0.27" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.02, 0.08, 0.3");
          values ( \
            "0.14, 0.16, 0.24", \
            "0.15, 0.172, 0.255", \
            "0.19, 0.22, 0.31" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.02, 0.08, 0.3");
          values ( \
            "0.03, 0.04, 0.07", \
            "0.028, 0.037, 0.066", \
            "0.02, 0.03, 0.055" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.02, 0.08, 0.3");
          values ( \
            "0.02, 0.03, 0.06", \
            "0.018, 0.027, 0.056", \
            "0.01, 0.02, 0.045" \
          );
        }
      }
    }
  }
}
