/* pulse.lib : a pulse cell with a rising_edge and a falling_edge arc */
library (agtile_pulse) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ag_pulse) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (PULS) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.14, 0.15, 0.16", \
            "0.24, 0.25, 0.26", \
            "0.34, 0.35, 0.36" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.12, 0.13, 0.14", \
            "0.22, 0.23, 0.24", \
            "0.32, 0.33, 0.34" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.39, 0.4, 0.41", \
            "0.49, 0.5, 0.51", \
            "0.59, 0.6, 0.61" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.12, 0.13, 0.14", \
            "0.22, 0.23, 0.24", \
            "0.32, 0.33, 0.34" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.09, 0.1, 0.11", \
            "0.19, 0.2, 0.21", \
            "0.29, 0.3, 0.31" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.12, 0.13, 0.14", \
            "0.22, 0.23, 0.24", \
            "0.32, 0.33, 0.34" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.34, 0.35, 0.36", \
            "0.44, 0.45, 0.46", \
            "0.54, 0.55, 0.56" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.12, 1");
          index_2 ("0.004, 0.02, 0.045");
          values ( \
            "0.12, 0.13, 0.14", \
            "0.22, 0.23, 0.24", \
            "0.32, 0.33, 0.34" \
          );
        }
      }
    }
  }
}
