# ------------------------------------------------------------------
# garbled_tap.rows.tcl : row plan of one tap, read against bad leaves
# ------------------------------------------------------------------

set name garbled_tap

set rows {
    {0 normal {ag_tap}}
}
