library (agtile_unclosed) {
  time_unit : "1ns";
  cell (ag_five) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
  }
}
