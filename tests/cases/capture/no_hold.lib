/* no_hold.lib : ag_ndetsaff with setup_falling on D and no hold_falling */
library (capture_good) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell (ag_ndetsaff) {
    area : 48.384;
    latch (IQ, IQN) {
      enable : "PULS";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "PULS";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.08, 0.3");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "0.1, 0.11, 0.15", \
            "0.12, 0.132, 0.18", \
            "0.2, 0.215, 0.27" \
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.08, 0.3");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "0.14, 0.15, 0.19", \
            "0.16, 0.172, 0.22", \
            "0.24, 0.255, 0.31" \
          );
        }
      }
    }
    pin (PULS) {
      direction : input;
      capacitance : 0.0045;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.03;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.2, 0.25, 0.34", \
            "0.22, 0.27, 0.36" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.3, 0.45, 0.65", \
            "0.32, 0.47, 0.67" \
          );
        }
      }
    }
  }
}
