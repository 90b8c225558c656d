# ------------------------------------------------------------------
# ag_tap.tcl : draws the NWell and substrate tie cell
# ------------------------------------------------------------------
# The cell carries the pSD band of every row cell, with an enclosed
# hole around the N tie (template::tap_hole), so the band runs on
# unbroken along the VDD joint whatever the tap offset in a flipped
# row. The N tie keeps pSD.d1 (0.03 um) from the hole's edge and NW.e
# (0.24 um) from the NWell's lower edge. The P tie keeps 0.185 um from
# the sides and the VSS edge, so the pSD that Magic grows around it
# stays pSD.b apart from the next tap's, side by side and across a
# flipped row.

set width 0.96
draw::begin ag_tap $width

# N tie to VDD, one column of contacts, joined to the rail on Metal1
lassign [template::tap_tie] tx1 ty1 tx2 ty2
draw::rect nsd $tx1 $ty1 $tx2 $ty2
set xc [expr {($tx1 + $tx2) / 2.0}]
set c1 [lindex [draw::contact_column nsc $xc [expr {$ty1 + 0.07}] [expr {$ty2 - 0.07}]] 0]
draw::rect m1 [expr {$xc - 0.13}] [expr {$c1 - 0.05}] [expr {$xc + 0.13}] 3.36

# P tie to VSS
draw::rect psd 0.185 0.185 0.775 0.68
draw::contact_row psc 0.335 0.255 0.705
draw::rect m1 0.205 0.0 0.755 0.465

draw::rail_pins
draw::finish $layout
