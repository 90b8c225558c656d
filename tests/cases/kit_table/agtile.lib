/* agtile.lib : made-up cells for tests/kit_table.test */
library (agtile_fixture) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (ag_step) {
    area : 4.8384;
    cell_leakage_power : 90.5;
    leakage_power () {
      value : 40.25;
      when : "!A";
    }
    leakage_power () {
      value : 90.5;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.010, 0.018, 0.050", \
            "0.020, 0.036, 0.100", \
            "0.032, 0.064, 0.150" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1");
          index_2 ("0.002, 0.01, 0.05");
          values ( \
            "0.008, 0.014, 0.040", \
            "0.016, 0.030, 0.080", \
            "0.028, 0.048, 0.120" \
          );
        }
      }
    }
  }
  cell (ag_tie) {
    area : 6.72;
    cell_leakage_power : 12.5;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (ag_late_slew) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0501, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.02, 0.1", "0.03, 0.15");
        }
        cell_fall (delay_template) {
          index_1 ("0.0501, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.02, 0.1", "0.03, 0.15");
        }
      }
    }
  }
  cell (ag_short_row) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.01, 0.02, 0.05", "0.03, 0.06");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.01, 0.05");
          values ("0.01, 0.02, 0.05", "0.03, 0.06, 0.15");
        }
      }
    }
  }
  cell (ag_not_number) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, 0.05", "0.03, 0.15");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, 0.05", "0.03x, 0.15");
        }
      }
    }
  }
  cell (ag_infinite) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, inf", "0.03, 0.15");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, 0.05", "0.03, 0.15");
        }
      }
    }
  }
  cell (ag_no_arc) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (ag_no_fall) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, 0.05", "0.03, 0.15");
        }
      }
    }
  }
  cell (ag_no_input) {
    area : 4.8384;
    cell_leakage_power : 10;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (ag_no_capacitance) {
    area : 4.8384;
    cell_leakage_power : 10;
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
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, 0.05", "0.03, 0.15");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.002, 0.05");
          values ("0.01, 0.05", "0.03, 0.15");
        }
      }
    }
  }
  cell (ag_no_leakage) {
    area : 4.8384;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
}
