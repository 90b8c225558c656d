# ------------------------------------------------------------------
# ag_tiehl.tcl : draws the tie cell with HI and LO
# ------------------------------------------------------------------
# The left gate carries HI and the right gate LO, each over one nMOS
# and one pMOS, so the middle diffusions are LO (nMOS) and HI (pMOS)
# and the sources sit at the sides. Every device is at L = 0.13 um:
# none has a drop across it once the outputs rest, so a longer gate
# would only add gate leakage, which is most of what the cell draws.

set width 1.92
draw::begin ag_tiehl $width

# diffusion: nMOS 0.60 um, pMOS 0.80 um
draw::rect ndiff 0.105 0.27 1.815 0.87
draw::rect pdiff 0.105 2.26 1.815 $template::pdiff_y2

# gates, HI on the left and LO on the right
draw::rect poly 0.445 0.09 0.575 3.24
draw::rect poly 1.345 0.09 1.475 3.24

# gate contacts in the gap, each under its own output's pin
draw::rect poly 0.445 1.53 0.85 1.83
draw::poly_contact 0.70 1.68
draw::rect poly 1.07 1.53 1.475 1.83
draw::poly_contact 1.22 1.68

# sources to the rails
foreach xc {0.255 1.665} {
    draw::vss_column $xc 0.34 0.80
    draw::vdd_column $xc 2.33 2.99
}

# HI: pMOS drain and the left gate
lassign [draw::contact_column pdc 0.765 2.33 2.99] - high
set hi_top [expr {$high + 0.05}]
draw::rect m1 0.615 1.53 0.845 $hi_top

# LO: nMOS drain and the right gate
lassign [draw::contact_column ndc 1.155 0.34 0.80] low
set lo_bottom [expr {$low - 0.05}]
draw::rect m1 1.075 $lo_bottom 1.305 1.83

draw::pin HI 0.615 1.53 0.845 $hi_top output signal
draw::pin LO 1.075 $lo_bottom 1.305 1.83 output signal
draw::rail_pins
draw::finish $layout
