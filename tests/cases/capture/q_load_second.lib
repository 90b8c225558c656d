/* q_load_second.lib : the largest Q load in the second of two Q arcs */
library (capture_q_load_second) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (ag_ndetsaff) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.008, 0.02");
          values ( \
            "0.2, 0.25, 0.34", \
            "0.22, 0.27, 0.36" \
          );
        }
      }
      timing () {
        related_pin : "PULS";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.3, 0.35, 0.44", \
            "0.32, 0.37, 0.46" \
          );
        }
      }
    }
  }
}
