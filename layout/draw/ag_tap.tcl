# ------------------------------------------------------------------
# ag_tap.tcl : draws the NWell and substrate tie cell
# ------------------------------------------------------------------
# The cell carries no pSD band. The N tie starts 0.11 um in from each
# side, so the 0.08 um of band that a neighbour brings in stays pSD.d1
# clear of it. The P tie keeps 0.185 um from the sides and the VSS edge,
# so the pSD that Magic grows around it stays pSD.b apart from the
# next tap's, side by side and across a flipped row.

set width 0.96
draw::begin ag_tap $width

# N tie to VDD
draw::rect nsd 0.11 2.55 0.85 3.255
draw::contact_row nsc 3.09 0.18 0.78
draw::rect m1 0.18 2.96 0.78 3.36

# P tie to VSS
draw::rect psd 0.185 0.185 0.775 0.68
draw::contact_row psc 0.335 0.255 0.705
draw::rect m1 0.205 0.0 0.755 0.465

draw::rail_pins
draw::finish $root
