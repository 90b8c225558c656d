# ------------------------------------------------------------------
# ag_clkbuf_16.tcl : draws the sixteen-finger clock buffer
# ------------------------------------------------------------------
# Stage 1 has four fingers and stage 2 sixteen, on one diffusion that
# shares the source column between the stages. The nMOS finger widths
# set the match of rise and fall delays at tt; every pMOS finger is
# 1.13 um.

set width    11.04
set stage1_n 0.61
set stage2_n 0.67
set pitch    0.51

draw::begin ag_clkbuf_16 $width

# column centres: stage 1 from the left edge, stage 2 after the shared
# source column, whose right side is 0.10 um longer to leave room for
# the stage 2 gate contact
set shared 2.295
set stage1_columns {}
for {set k 0} {$k <= 4} {incr k} {
    lappend stage1_columns [expr {0.255 + $k * $pitch}]
}
set stage2_columns {}
for {set j 1} {$j <= 16} {incr j} {
    lappend stage2_columns [expr {$shared + 0.10 + $j * $pitch}]
}
set right_end [expr {[lindex $stage2_columns end] + 0.15}]

# diffusion
set stage1_top [expr {$template::ndiff_y1 + $stage1_n}]
set stage2_top [expr {$template::ndiff_y1 + $stage2_n}]
draw::rect ndiff 0.105 $template::ndiff_y1 $shared $stage1_top
draw::rect ndiff $shared $template::ndiff_y1 $right_end $stage2_top
draw::rect pdiff 0.105 $template::pdiff_y1 $right_end $template::pdiff_y2

# stage 1 gates, joined to the A contact by a bar in the gap
foreach xc [lrange $stage1_columns 0 3] {
    draw::rect poly [expr {$xc + 0.19}] 0.09 [expr {$xc + 0.32}] 3.24
}
draw::left_input A [expr {[lindex $stage1_columns 3] + 0.32}]

# stage 2 gates and their bar, contacted left of the first X column
foreach xc $stage2_columns {
    draw::rect poly [expr {$xc - 0.32}] 0.09 [expr {$xc - 0.19}] 3.24
}
set gate_contact [expr {$shared + 0.18}]
draw::rect poly [expr {$gate_contact - 0.15}] 1.53 \
    [expr {[lindex $stage2_columns end] - 0.19}] 1.83
draw::poly_contact $gate_contact 1.68

# n contact tops, 0.07 um inside the diffusion
set stage1_contact_top [expr {$stage1_top - 0.07}]
set stage2_contact_top [expr {$stage2_top - 0.07}]
set shared_contact_top [expr {min($stage1_top, $stage2_top) - 0.07}]

# sources to the rails; the first column stops 0.18 um under the A pin
set sources [list [lindex $stage1_columns 0] [expr {min($stage1_contact_top, 0.88)}]]
lappend sources [lindex $stage1_columns 2] $stage1_contact_top
lappend sources $shared $shared_contact_top
foreach j {1 3 5 7 9 11 13 15} {
    lappend sources [lindex $stage2_columns $j] $stage2_contact_top
}
foreach {xc top} $sources {
    draw::vss_column $xc 0.34 $top
    draw::vdd_column $xc 2.06 2.99
}

# stage 1 drains to the stage 2 gate contact on track 4
foreach k {1 3} {
    draw::drain_column [lindex $stage1_columns $k] 0.37 $stage1_contact_top 2.06 2.99
}
draw::rect m1 [expr {[lindex $stage1_columns 1] - 0.08}] 1.60 [expr {$gate_contact + 0.13}] 1.76

# stage 2 drains joined by the X bar on track 4; the bar stays under
# 0.30 um so the plain Metal1 spacing holds above it
set drains {}
foreach j {0 2 4 6 8 10 12 14} {
    set xc [lindex $stage2_columns $j]
    draw::drain_column $xc 0.37 $stage2_contact_top 2.06 2.99
    lappend drains $xc
}
set bar [list [expr {[lindex $drains 0] - 0.08}] 1.54 [expr {[lindex $drains end] + 0.08}] 1.83]
draw::rect m1 {*}$bar

draw::pin X {*}$bar output signal
draw::rail_pins
draw::finish $layout
