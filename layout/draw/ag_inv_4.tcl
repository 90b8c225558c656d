# ------------------------------------------------------------------
# ag_inv_4.tcl : draws the four-finger inverter
# ------------------------------------------------------------------
# The pMOS fingers are 1.13 um, as in ag_inv_2.

set width 2.88
draw::begin ag_inv_4 $width

# diffusion: nMOS 4 x 0.74 um, pMOS 4 x 1.13 um
draw::rect ndiff 0.105 0.27 2.445 1.01
draw::rect pdiff 0.105 $template::pdiff_y1 2.445 $template::pdiff_y2

# gates, joined in the gap by the bar of the A contact
foreach x {0.445 0.955 1.465 1.975} {
    draw::rect poly $x 0.09 [expr {$x + 0.13}] 3.24
}
draw::left_input A 2.105

# sources to the rails
foreach xc {0.255 1.275 2.295} {
    draw::vss_column $xc 0.37 0.87
    draw::vdd_column $xc 2.06 2.99
}

# drains joined on track 4
foreach xc {0.765 1.785} {
    draw::drain_column $xc 0.37 0.87 2.06 2.99
}
draw::rect m1 0.685 1.57 1.865 1.79

draw::pin Y 0.685 1.57 1.865 1.79 output signal
draw::rail_pins
draw::finish $layout
