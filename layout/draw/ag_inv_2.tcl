# ------------------------------------------------------------------
# ag_inv_2.tcl : draws the two-finger inverter
# ------------------------------------------------------------------
# Two fingers and three contact columns take 1.53 um with the Activ
# keep-outs, more than three sites, so the cell is four sites wide.
# The pMOS fingers are 1.13 um, the widest of the region, because the
# rise of ag_inv_1 trails its fall.

set width 1.92
draw::begin ag_inv_2 $width

# diffusion: nMOS 2 x 0.74 um, pMOS 2 x 1.13 um
draw::rect ndiff 0.105 0.27 1.425 1.01
draw::rect pdiff 0.105 $template::pdiff_y1 1.425 $template::pdiff_y2

# gates, joined in the gap by the bar of the A contact
foreach x {0.445 0.955} {
    draw::rect poly $x 0.09 [expr {$x + 0.13}] 3.24
}
draw::left_input A 1.085

# sources to the rails
foreach xc {0.255 1.275} {
    draw::vss_column $xc 0.37 0.87
    draw::vdd_column $xc 2.06 2.99
}

# shared drain on the Y column
draw::contact_column ndc 0.765 0.37 0.87
draw::contact_column pdc 0.765 2.06 2.99
draw::rect m1 0.61 0.32 0.85 3.04

draw::pin Y 0.61 0.32 0.85 3.04 output signal
draw::rail_pins
draw::finish $layout
