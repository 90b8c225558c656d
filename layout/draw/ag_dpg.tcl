# ------------------------------------------------------------------
# ag_dpg.tcl : draws the dual pulse generator
# ------------------------------------------------------------------
# CLK and CLKB run to the AOI22 on their own Metal1 levels in the gap
# between the regions. Each chain output reaches the next gate in two
# halves, the nMOS drain on a low level and the pMOS drain on a high
# one, and the two halves join only through that gate's poly. The
# drain pair then never crosses the gap on Metal1, so the long lines
# pass. CLKDB is joined the same way by a poly strip beside the AOI22.

set width 11.52
draw::begin ag_dpg $width

# Metal1 levels in the gap (bottom edges; lines are 0.16 um high)
set low   0.91
set clkb  1.25
set clk   1.59
set high  1.93
set line  0.16

# pad centres of the gate contacts on those levels
set low_c  [expr {$low + 0.08}]
set clkb_c [expr {$clkb + 0.08}]
set clk_c  [expr {$clk + 0.08}]
set high_c [expr {$high + 0.08}]

namespace eval dpg {}

# a Metal1 run from x1 to x2 on a level
proc dpg::run {x1 x2 level} {
    draw::rect m1 $x1 $level $x2 [expr {$level + 0.16}]
}

# a contact column with its Metal1, drawn from y1 to y2
proc dpg::column {type xc ylo yhi y1 y2} {
    draw::contact_column $type $xc $ylo $yhi
    draw::rect m1 [expr {$xc - 0.08}] $y1 [expr {$xc + 0.08}] $y2
}

# ------------------------------------------------------------------
# CLKB inverter: nMOS 0.40 um, pMOS 0.60 um
# ------------------------------------------------------------------

draw::rect ndiff 0.105 0.27 0.915 0.67
draw::rect pdiff 0.105 2.46 0.915 $template::pdiff_y2
draw::rect poly 0.445 0.09 0.575 3.24

# CLK pin, its poly running on to the first chain stage
draw::left_input CLK 1.465

dpg::column ndc 0.255 0.34 0.60 0.0 0.60
dpg::column pdc 0.255 2.53 2.99 2.63 3.36

# CLKB drains joined, then out on its level
dpg::column ndc 0.765 0.34 0.60 0.34 2.89
draw::contact_column pdc 0.765 2.53 2.99
dpg::run 0.685 7.52 $clkb

# ------------------------------------------------------------------
# delay chain: stacked nMOS 0.50 um at L = 0.13 um, pMOS 0.50 um at
# L = 0.25 um
# ------------------------------------------------------------------

# stage 1 mirrored (N1, gates, VSS) to share VSS with stage 2
draw::rect ndiff 1.125 0.27 3.065 0.77
draw::rect pdiff 1.125 2.56 3.065 $template::pdiff_y2
draw::rect ndiff 3.275 0.27 4.395 0.77
draw::rect pdiff 3.275 2.56 4.395 $template::pdiff_y2

# each gate: two nMOS fingers and one long pMOS finger on a common bar
foreach a {1.465 2.285 3.615} {
    draw::rect poly $a 0.09 [expr {$a + 0.13}] 0.84
    draw::rect poly [expr {$a + 0.31}] 0.09 [expr {$a + 0.44}] 0.84
    draw::rect poly $a 0.84 [expr {$a + 0.44}] 2.16
    draw::rect poly [expr {$a + 0.095}] 2.16 [expr {$a + 0.345}] 3.24
}

# sources
foreach xc {2.095 3.425} {
    dpg::column ndc $xc 0.34 0.70 0.0 0.65
    dpg::column pdc $xc 2.63 2.99 2.68 3.36
}

# CLK onto its level from the stage 1 bar
draw::poly_contact 1.685 $clk_c
dpg::run 1.555 6.99 $clk

# N1 and N2 drains out in halves to the next stage bar
foreach {xc next} {1.275 2.505 2.915 3.835} {
    dpg::column ndc $xc 0.34 0.70 0.39 [expr {$low + $line}]
    dpg::column pdc $xc 2.63 2.99 $high 2.94
    dpg::run [expr {$xc - 0.08}] [expr {$next + 0.13}] $low
    dpg::run [expr {$xc - 0.08}] [expr {$next + 0.13}] $high
    draw::poly_contact $next $low_c
    draw::poly_contact $next $high_c
}

# CLKD drains: the low half ends at the CLKDB inverter gate, the high
# half goes on to the AOI22
dpg::column ndc 4.245 0.34 0.70 0.39 [expr {$low + $line}]
dpg::column pdc 4.245 2.63 2.99 $high 2.94
dpg::run 4.165 5.14 $low
dpg::run 4.165 7.33 $high

# ------------------------------------------------------------------
# CLKDB inverter: nMOS 0.40 um, pMOS 0.60 um
# ------------------------------------------------------------------

draw::rect ndiff 4.605 0.27 5.415 0.67
draw::rect pdiff 4.605 2.46 5.415 $template::pdiff_y2
draw::rect poly 4.945 0.09 5.075 3.24
draw::poly_contact 5.01 $low_c
draw::poly_contact 5.01 $high_c

dpg::column ndc 4.755 0.34 0.60 0.0 0.60
dpg::column pdc 4.755 2.53 2.99 2.63 3.36

# CLKDB drains stay in their regions and meet at the strip
lassign [draw::contact_column ndc 5.265 0.34 0.60] n_low n_high
lassign [draw::contact_column pdc 5.265 2.53 2.99] p_low p_high
draw::rect m1 5.135 $n_low 5.785 $n_high
draw::rect m1 5.135 $p_low 5.785 $p_high

# poly strip joining the halves, branched to the AOI22 CLKDB gate
set strip 5.655
draw::rect poly [expr {$strip - 0.15}] [expr {$n_low - 0.07}] \
    [expr {$strip + 0.15}] [expr {$p_high + 0.07}]
draw::poly_contact $strip [expr {$n_low + 0.08}]
draw::poly_contact $strip [expr {$p_low + 0.08}]
draw::rect poly [expr {$strip + 0.15}] 1.20 6.265 1.50

# ------------------------------------------------------------------
# AOI22: X = !(CLK & CLKDB | CLKB & CLKD), nMOS 0.80 um, pMOS 1.00 um
# ------------------------------------------------------------------
# nMOS: X | CLKDB | A1 | CLK | VSS | CLKB | A2 | CLKD | X
# pMOS: AP | CLKDB | VDD | CLK | AP | CLKB | X | CLKD | AP

set x0 6.065
set pitch 0.53
set cols {}
for {set i 0} {$i < 5} {incr i} {
    lappend cols [expr {$x0 + $i * $pitch}]
}
lassign $cols c0 c1 c2 c3 c4
set aoi_right [expr {$c4 + 0.15}]

draw::rect ndiff [expr {$c0 - 0.15}] 0.27 $aoi_right 1.07
draw::rect pdiff [expr {$c0 - 0.15}] 2.06 $aoi_right $template::pdiff_y2
foreach xc [lrange $cols 0 3] {
    draw::rect poly [expr {$xc + 0.20}] 0.09 [expr {$xc + 0.33}] 3.24
}

# X on the nMOS side: both ends joined over the VSS source
set x_low 0.87
dpg::column ndc $c0 0.34 1.00 0.37 [expr {$x_low + $line}]
dpg::column ndc $c4 0.34 1.00 0.37 [expr {$x_low + $line}]
dpg::column ndc $c2 0.34 0.50 0.0 0.55
set x_column [expr {$c4 + 0.15}]
draw::rect m1 [expr {$c0 - 0.08}] $x_low [expr {$x_column + 0.08}] [expr {$x_low + $line}]

# AP: first pair joined under the VDD contact, second pair over X
set ap_mid 2.27
foreach xc [list $c0 $c2 $c4] {
    dpg::column pdc $xc 2.32 2.99 $ap_mid 3.04
}
draw::rect m1 [expr {$c0 - 0.08}] $ap_mid [expr {$c2 + 0.08}] [expr {$ap_mid + $line}]
draw::rect m1 [expr {$c2 - 0.08}] 2.86 [expr {$c4 + 0.08}] 3.04
dpg::column pdc $c1 2.66 2.99 2.695 3.36

# X on the pMOS side, down to the high level and across to the nMOS side
dpg::column pdc $c3 2.13 2.63 $high 2.68
dpg::run [expr {$c3 - 0.08}] [expr {$x_column + 0.08}] $high
draw::rect m1 [expr {$x_column - 0.08}] $x_low [expr {$x_column + 0.08}] [expr {$high + $line}]

# inputs: CLK and CLKB end on their levels, CLKD steps down to the CLK
# level once the CLK line has ended
set g2 [expr {$c1 + 0.265}]
set g3 [expr {$c2 + 0.265}]
set g4 [expr {$c3 + 0.265}]
draw::poly_contact $g2 $clk_c
draw::poly_contact $g3 $clkb_c
draw::poly_contact $g4 $clk_c
draw::rect m1 7.17 $clk 7.33 [expr {$high + $line}]
dpg::run 7.17 [expr {$g4 + 0.13}] $clk

# ------------------------------------------------------------------
# XB buffer: nMOS 0.80 um, pMOS 1.13 um
# ------------------------------------------------------------------

set mid 1.42
draw::rect ndiff 8.545 0.27 9.355 1.07
draw::rect pdiff 8.545 $template::pdiff_y1 9.355 $template::pdiff_y2
draw::rect poly 8.885 0.09 9.015 3.24

dpg::column ndc 8.695 0.34 1.00 0.0 0.97
dpg::column pdc 8.695 2.00 2.99 2.025 3.36

# X into the gate over the source column
draw::rect poly 8.545 [expr {$mid - 0.07}] 9.015 [expr {$mid + 0.23}]
draw::poly_contact 8.695 [expr {$mid + 0.08}]
dpg::run [expr {$x_column - 0.08}] 8.825 $mid

# XB drains joined
dpg::column ndc 9.205 0.34 1.00 0.37 0.97
dpg::column pdc 9.205 2.00 2.99 0.37 2.965

# ------------------------------------------------------------------
# driver: two fingers of nMOS 0.60 um and pMOS 1.13 um
# ------------------------------------------------------------------

draw::rect ndiff 9.66 0.27 10.98 0.87
draw::rect pdiff 9.66 $template::pdiff_y1 10.98 $template::pdiff_y2
foreach x {10.00 10.51} {
    draw::rect poly $x 0.09 [expr {$x + 0.13}] 3.24
}

# XB onto both gates through a bar under PULS
draw::rect poly 9.66 [expr {$mid - 0.07}] 10.64 [expr {$mid + 0.23}]
draw::poly_contact 9.81 [expr {$mid + 0.08}]
dpg::run 9.125 9.94 $mid

foreach xc {9.81 10.83} {
    dpg::column ndc $xc 0.34 0.80 0.0 0.70
    dpg::column pdc $xc 2.00 2.99 2.025 3.36
}

# PULS on a site centre, wide enough for two Via1 points
draw::contact_column ndc 10.32 0.34 0.80
draw::contact_column pdc 10.32 2.00 2.99
draw::rect m1 10.20 0.44 10.44 2.965

draw::pin PULS 10.20 0.44 10.44 2.965 output signal
draw::rail_pins
draw::finish $layout
