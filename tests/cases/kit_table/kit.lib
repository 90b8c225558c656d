/* kit.lib : made-up kit cells for tests/kit_table.test */
library (kit_fixture) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  lu_table_template (TIMING_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.2, 0.5");
    index_2 ("0.001, 0.01, 0.03, 0.1");
  }
  lu_table_template (SWAPPED_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.1");
    index_2 ("0.02, 0.5");
  }
  cell (kit_step) {
    area : 5.4432;
    cell_leakage_power : 90.5;
    leakage_power () {
      value : 120.7;
      when : "A&!Y";
    }
    leakage_power () {
      value : 60.3;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_4x4) {
          index_1 ("0.02, 0.06, 0.2, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ( \
            "0.012, 0.030, 0.060, 0.150", \
            "0.020, 0.040, 0.074, 0.180", \
            "0.040, 0.070, 0.110, 0.230", \
            "0.080, 0.120, 0.170, 0.300" \
          );
        }
        cell_fall (TIMING_4x4) {
          index_1 ("0.02, 0.06, 0.2, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ( \
            "0.010, 0.026, 0.050, 0.130", \
            "0.018, 0.034, 0.066, 0.160", \
            "0.036, 0.060, 0.100, 0.210", \
            "0.070, 0.110, 0.150, 0.280" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00312;
    }
  }
  cell (kit_high) {
    area : 3.5;
    cell_leakage_power : 5.2;
    pin (H) {
      direction : "output";
      function : "1";
    }
  }
  cell (kit_low) {
    area : 3.5;
    cell_leakage_power : 4.6;
    pin (L) {
      direction : "output";
      function : "0";
    }
  }
  cell (kit_swapped) {
    area : 5.4432;
    cell_leakage_power : 60;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (SWAPPED_2x2) {
          index_1 ("0.001, 0.1");
          index_2 ("0.02, 0.5");
          values ("0.01, 0.05", "0.12, 0.2");
        }
        cell_fall (SWAPPED_2x2) {
          index_1 ("0.001, 0.1");
          index_2 ("0.02, 0.5");
          values ("0.01, 0.05", "0.12, 0.2");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00312;
    }
  }
}
