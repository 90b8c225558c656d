# ------------------------------------------------------------------
# unknown_cell.rows.tcl : row plan naming a cell with no schematic
# ------------------------------------------------------------------

set name unknown_cell

set rows {
    {0 normal {ag_inv_1 ag_nocell}}
}
