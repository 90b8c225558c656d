# ------------------------------------------------------------------
# ag_tap_array.rows.tcl : row plan of the tap junction array
# ------------------------------------------------------------------
# Read by the drawing script inside Magic and by tech/array_cdl.tcl.
# Rows 0 and 1 share the VDD joint at y = 3.36 um, row 1 being
# flipped, and hold tap over tap at offsets from -2 to +2 sites. Row 2
# shares the VSS joint with row 1 and has an open VDD edge above it,
# with taps at both row ends, two taps side by side and taps between
# row cells.

set name ag_tap_array

# cells of each row, left to right
set rows {
    {0 normal  {ag_inv_1 ag_tap ag_clkbuf_4 ag_inv_1 ag_inv_1 ag_tap
                ag_ndetsaff ag_tap ag_dpg ag_tap ag_inv_1 ag_inv_1 ag_tap
                ag_clkbuf_4 ag_inv_1 ag_tap ag_clkbuf_4}}
    {1 flipped {ag_inv_1 ag_tap ag_inv_1 ag_inv_1 ag_inv_1 ag_inv_1
                ag_inv_1 ag_tap ag_dpg ag_inv_1 ag_inv_1 ag_inv_1 ag_fill
                ag_tap ag_clkbuf_4 ag_inv_1 ag_inv_1 ag_inv_1 ag_inv_1 ag_tap
                ag_inv_1 ag_inv_1 ag_inv_1 ag_tap ag_inv_1 ag_inv_1
                ag_inv_1 ag_tap ag_inv_1 ag_inv_1 ag_inv_1}}
    {2 normal  {ag_tap ag_inv_1 ag_clkbuf_4 ag_tap ag_tap ag_inv_1
                ag_ndetsaff ag_tap ag_dpg ag_inv_1 ag_tap ag_clkbuf_4
                ag_clkbuf_4 ag_inv_1 ag_inv_1 ag_inv_1 ag_tap}}
}
