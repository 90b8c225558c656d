# ------------------------------------------------------------------
# ag_clkbuf_4.tcl : draws the two-stage clock buffer
# ------------------------------------------------------------------
# Stage 1 is one nMOS of 0.60 um and one pMOS of 1.13 um. Stage 2 has
# four fingers of 0.72 um (n) and 1.13 um (p). The ratios were chosen
# so that rise and fall delays agree at tt.

set width 3.84
draw::begin ag_clkbuf_4 $width

# stage 1 diffusion
draw::rect ndiff 0.105 0.27 0.915 0.87
draw::rect pdiff 0.105 1.93 0.915 $template::pdiff_y2

# stage 2 diffusion
draw::rect ndiff 1.155 0.27 3.495 0.99
draw::rect pdiff 1.155 1.93 3.495 $template::pdiff_y2

# stage 1 gate and the A contact under the pin
draw::rect poly 0.445 0.09 0.575 3.24
draw::left_input A 0.575

# stage 2 gates, joined by a bar in the gap
foreach x {1.495 2.005 2.515 3.025} {
    draw::rect poly $x 0.09 [expr {$x + 0.13}] 3.24
}
draw::rect poly 0.88 1.53 3.155 1.83
draw::poly_contact 1.03 1.68

# sources to the rails
foreach {xc top} {0.255 0.80 1.305 0.92 2.325 0.92 3.345 0.92} {
    draw::vss_column $xc 0.34 $top
    draw::vdd_column $xc 2.06 2.99
}

# stage 1 output to the stage 2 gates
draw::drain_column 0.765 0.34 0.80 2.06 2.99
draw::rect m1 0.685 1.60 1.16 1.76

# stage 2 drains joined on track 4
foreach xc {1.815 2.835} {
    draw::drain_column $xc 0.37 0.92 2.06 2.99
}
draw::rect m1 1.735 1.57 2.915 1.79

draw::pin X 1.735 1.57 2.915 1.79 output signal
draw::rail_pins
draw::finish $layout
