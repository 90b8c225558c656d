# ------------------------------------------------------------------
# garbled_row.rows.tcl : row plan with a row missing its orientation
# ------------------------------------------------------------------

set name garbled_row

set rows {
    {0 {ag_inv_1 ag_tap}}
}
