# ------------------------------------------------------------------
# two_rows.rows.tcl : small row plan for the array CDL tests
# ------------------------------------------------------------------

set name two_rows

set rows {
    {0 normal  {ag_inv_1 ag_tap}}
    {1 flipped {ag_tap ag_ndetsaff}}
}
