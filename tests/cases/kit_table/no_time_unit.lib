/* no_time_unit.lib : a library header for tests/kit_table.test */
library (unit_fixture) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (ag_step) {
    area : 4.8384;
    cell_leakage_power : 10;
  }
}
