library (agtile_tie) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ag_tie) {
    area : 6.4512;
    cell_leakage_power : 30.5271;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
