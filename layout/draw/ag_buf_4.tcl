# ------------------------------------------------------------------
# ag_buf_4.tcl : draws the two-stage data-path buffer
# ------------------------------------------------------------------
# Stage 1 is one nMOS of 0.78 um and two pMOS fingers of 0.90 um.
# Stage 2 has four fingers of 0.74 um (n) and 1.13 um (p). Both stages
# share one pMOS diffusion and its source column at x = 1.275, so the
# diffusion steps from 0.90 to 1.13 um at x = 1.195, 0.11 um from the
# second stage 1 gate (Gat.d) and 0.27 um from the first stage 2 gate
# (Act.c). The contacts of that column stay below the step.

set width 3.84
draw::begin ag_buf_4 $width

set ndiff_top [expr {$template::ndiff_y1 + 0.78}]
set pdiff_top [expr {$template::pdiff_y1 + 0.90}]

# stage 1 nMOS diffusion
draw::rect ndiff 0.105 $template::ndiff_y1 0.915 $ndiff_top

# stage 2 nMOS diffusion
draw::rect ndiff 1.125 $template::ndiff_y1 3.465 1.01

# pMOS diffusion, narrow under stage 1
draw::rect pdiff 0.105 $template::pdiff_y1 1.195 $pdiff_top
draw::rect pdiff 1.195 $template::pdiff_y1 3.465 $template::pdiff_y2

# stage 1 gates: the first crosses both diffusions, the second only
# the pMOS one and ends on the input bar in the gap
draw::rect poly 0.445 0.09 0.575 3.24
draw::rect poly 0.955 1.53 1.085 3.24
draw::left_input A 1.085

# stage 2 gates, joined by a bar in the gap
foreach x {1.465 1.975 2.485 2.995} {
    draw::rect poly $x 0.09 [expr {$x + 0.13}] 3.24
}
draw::rect poly 1.265 1.53 3.125 1.83
draw::poly_contact 1.415 1.68

# nMOS sources to VSS, the one under the A pin kept 0.18 um below it
foreach {xc top} [list 0.255 0.88 1.275 0.94 2.295 0.94 3.315 0.94] {
    draw::vss_column $xc 0.34 $top
}

# pMOS sources to VDD
set contact_top [expr {$pdiff_top - 0.07}]
foreach {xc top} [list 0.255 $contact_top 1.275 $contact_top 2.295 2.99 3.315 2.99] {
    draw::vdd_column $xc 2.06 $top
}

# Stage 1 drain column, fed to the stage 2 gate contact on track 4.
# The feed ends flush with the contact and encloses it above and below
# instead, so that it keeps 0.21 um from the X drain column.
draw::drain_column 0.765 0.37 [expr {$ndiff_top - 0.07}] 2.06 $contact_top
draw::rect m1 0.685 1.55 1.495 1.81

# stage 2 drains joined on track 4
foreach xc {1.785 2.805} {
    draw::drain_column $xc 0.37 0.94 2.06 2.99
}
draw::rect m1 1.705 1.57 2.885 1.79

draw::pin X 1.705 1.57 2.885 1.79 output signal
draw::rail_pins
draw::finish $layout
