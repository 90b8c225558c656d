library (agtile_models_without_four) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ag_five) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0, 0.1, 0.2, 0.3, 0.4", \
            "1, 1.1, 1.2, 1.3, 1.4", \
            "2, 2.1, 2.2, 2.3, 2.4", \
            "3, 3.1, 3.2, 3.3, 3.4", \
            "4, 4.1, 4.2, 4.3, 4.4" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.12, 0.35, 1");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.08");
          values ( \
            "0.05, 0.15, 0.25, 0.35, 0.45", \
            "1.05, 1.15, 1.25, 1.35, 1.45", \
            "2.05, 2.15, 2.25, 2.35, 2.45", \
            "3.05, 3.15, 3.25, 3.35, 3.45", \
            "4.05, 4.15, 4.25, 4.35, 4.45" \
          );
        }
      }
    }
  }
}
