# ------------------------------------------------------------------
# ag_ndetsaff.tcl : draws the NEWDET-SAFF pulsed latch
# ------------------------------------------------------------------
# Nets between the blocks run on Metal2, each on one track over its
# whole span except RB, which takes two. Tracks 1 and 7 are moved
# 0.005 um towards the middle of the cell, so that their Metal1
# landings keep 0.18 um from the rails.

set width 15.84
draw::begin ag_ndetsaff $width

namespace eval saff {
    variable track {0 0.425 0.84 1.26 1.68 2.10 2.52 2.935}
    variable vias  {}
}

# a contact column with its Metal1 from y1 to y2
proc saff::column {type xc ylo yhi y1 y2} {
    draw::contact_column $type $xc $ylo $yhi
    draw::rect m1 [expr {$xc - 0.08}] $y1 [expr {$xc + 0.08}] $y2
}

# Metal1 and Metal2 landings of a Via1 on track k
# The cuts are painted after all metal, so that no later paint can
# replace them.
proc saff::via {x k} {
    variable track
    variable vias
    set y [lindex $track $k]
    draw::rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    draw::rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    lappend vias $x $y
}

proc saff::cuts {} {
    variable vias
    foreach {x y} $vias {
        draw::rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    }
}

# a Metal2 run on track k between two via centres
proc saff::run {k x1 x2} {
    variable track
    set y [lindex $track $k]
    draw::rect m2 [expr {$x1 - 0.145}] [expr {$y - 0.10}] [expr {$x2 + 0.145}] [expr {$y + 0.10}]
}

# gate shared by an nMOS and a pMOS, contacted on track 4
proc saff::gate {xc n_length p_length} {
    set y 1.68
    set n_half [expr {$n_length / 2.0}]
    set p_half [expr {$p_length / 2.0}]
    draw::rect poly [expr {$xc - $n_half}] 0.09 [expr {$xc + $n_half}] $y
    draw::rect poly [expr {$xc - $p_half}] $y [expr {$xc + $p_half}] 3.24
    draw::poly_contact $xc $y
    draw::rect m1 [expr {$xc - 0.08}] 1.55 [expr {$xc + 0.08}] 1.81
}

# Metal1 from a gate contact to a via on track k
proc saff::lane {xc k} {
    variable track
    set y [lindex $track $k]
    if {$y < 1.68} {
        draw::rect m1 [expr {$xc - 0.08}] $y [expr {$xc + 0.08}] 1.81
    } else {
        draw::rect m1 [expr {$xc - 0.08}] 1.55 [expr {$xc + 0.08}] $y
    }
    via $xc $k
}

# ------------------------------------------------------------------
# input inverters: DB = !D, DI = !DB
# ------------------------------------------------------------------

# MN1 sinks the 0 that the RB and QI stacks write, so it is wider than
# MN0. At 0.60 um DI rose to 0.17 V during a 1 to 0 capture at ss,
# 1.08 V and 25 C, and the write missed in mismatch samples.
draw::rect ndiff 0.105 0.27 0.915 0.87
draw::rect pdiff 0.105 2.26 0.915 $template::pdiff_y2
draw::rect ndiff 1.155 0.27 1.965 1.07
draw::rect pdiff 1.155 2.16 1.965 $template::pdiff_y2

draw::rect poly 0.445 0.09 0.575 3.24
draw::left_input D 0.575
draw::rect poly 1.495 0.09 1.625 3.24
draw::rect poly 0.88 1.53 1.625 1.83
draw::poly_contact 1.03 1.68

# sources to the rails
foreach {xc top} {0.255 0.80 1.305 1.00} {
    lassign [draw::contact_column ndc $xc 0.34 $top] low high
    draw::rect m1 [expr {$xc - 0.08}] 0.0 [expr {$xc + 0.08}] [expr {$high + 0.05}]
}
foreach {xc bottom} {0.255 2.33 1.305 2.23} {
    lassign [draw::contact_column pdc $xc $bottom 2.99] low high
    draw::rect m1 [expr {$xc - 0.08}] [expr {$low - 0.05}] [expr {$xc + 0.08}] 3.36
}

# DB drains, on to the second gate
draw::contact_column ndc 0.765 0.34 0.80
draw::contact_column pdc 0.765 2.33 2.99
draw::rect m1 0.685 0.32 0.845 3.04
draw::rect m1 0.685 1.60 1.16 1.76

# DI drains
draw::contact_column ndc 1.815 0.34 1.00
draw::contact_column pdc 1.815 2.23 2.99
draw::rect m1 1.735 0.32 1.895 3.04

# ------------------------------------------------------------------
# PULS pass stacks: RB, DI, QI and SB, DB, QB; precharge MP2
# ------------------------------------------------------------------

# The RB and SB halves are 0.70 um wide, the QI and QB halves 0.50 um.
# Each step is 0.235 um past the MN2 or MN6 gate, to meet the source
# extension rule of the wide device.
draw::rect ndiff 2.175 0.27 3.20 0.97
draw::rect ndiff 3.20 0.27 4.155 0.77
draw::rect ndiff 4.365 0.27 5.39 0.97
draw::rect ndiff 5.39 0.27 6.345 0.77
draw::rect pdiff 4.675 2.46 5.505 $template::pdiff_y2

# eight gates on one bar, MP2 on the riser above the sixth
foreach x {2.59 2.90 3.43 3.74 4.78 5.09 5.62 5.93} {
    draw::rect poly [expr {$x - 0.065}] 0.09 [expr {$x + 0.065}] 1.33
}
draw::rect poly 2.525 1.15 5.995 1.33
draw::rect poly 5.025 1.33 5.155 3.24
draw::poly_contact 5.09 1.68
draw::rect m1 4.415 1.575 5.22 1.785

# stack ends and middles, up to their tracks
saff::column ndc 2.325 0.34 0.90 0.32 2.52
saff::column ndc 3.165 0.34 0.70 0.39 1.26
saff::column ndc 4.005 0.34 0.70 0.39 2.935
saff::column ndc 4.515 0.34 0.90 0.32 0.84
saff::column ndc 5.355 0.34 0.70 0.39 0.90
saff::column ndc 6.195 0.34 0.70 0.39 1.68

# MP2: VDD and PC
saff::column pdc 4.825 2.53 2.99 2.63 3.36
saff::column pdc 5.355 2.53 2.99 2.10 2.99

# ------------------------------------------------------------------
# keepers and conditional precharge
# ------------------------------------------------------------------
# pMOS: VDD | MP9 QI | SB | MP3 DI | PC | MP4 DB | RB | MP10 QB | VDD
# nMOS: SB | MN15 QI | KS | MN14 DI | VSS | MN16 DB | KR | MN17 QB | RB
# The pMOS widths change at the SB and RB contact centres, so those
# contacts sit in the narrow part only.

set b_s0 6.705
set b_g1 7.145
set b_s1 7.585
set b_g2 8.025
set b_s2 8.465
set b_g3 8.905
set b_s3 9.345
set b_g4 9.785
set b_s4 10.225

draw::rect ndiff 6.555 0.32 10.375 0.62
draw::rect pdiff 6.555 2.76 $b_s1 $template::pdiff_y2
draw::rect pdiff $b_s1 2.46 $b_s3 $template::pdiff_y2
draw::rect pdiff $b_s3 2.76 10.375 $template::pdiff_y2

saff::gate $b_g1 0.13 0.50
saff::gate $b_g2 0.13 0.20
saff::gate $b_g3 0.13 0.20
saff::gate $b_g4 0.13 0.50

# rails
saff::column pdc $b_s0 2.83 2.99 2.78 3.36
saff::column pdc $b_s4 2.83 2.99 2.78 3.36
saff::column ndc $b_s2 0.39 0.55 0.0 0.60

# SB: nMOS end to the pMOS drain under the QI gate
saff::column ndc $b_s0 0.39 0.55 0.34 0.96
saff::column pdc $b_s1 2.83 2.99 0.80 3.04
draw::rect m1 [expr {$b_s0 - 0.08}] 0.80 [expr {$b_s1 + 0.08}] 0.96

# RB: likewise under the QB gate
saff::column ndc $b_s4 0.39 0.55 0.34 0.96
saff::column pdc $b_s3 2.83 2.99 0.80 3.04
draw::rect m1 [expr {$b_s3 - 0.08}] 0.80 [expr {$b_s4 + 0.08}] 0.96

# PC
saff::column pdc $b_s2 2.53 2.99 2.10 2.99

# ------------------------------------------------------------------
# latch: QI = !(SB & QB), QB = !(RB & QI)
# ------------------------------------------------------------------
# pMOS: VDD | MP5 SB | QI | MP6 QB | VDD | MP8 QI | QB | MP7 RB | VDD
# nMOS: VSS | MN10 SB | NQ | MN11 QB | QI , QB | MN13 QI | NQB | MN12 RB | VSS

set c_s0  10.735
set c_g1  11.175
set c_s1  11.615
set c_g2  12.055
set c_s2a 12.495
set c_s2  12.75
set c_s2b 13.005
set c_g3  13.445
set c_s3  13.885
set c_g4  14.325
set c_s4  14.765

draw::rect ndiff 10.585 0.27 12.645 1.07
draw::rect ndiff 12.855 0.27 14.915 1.07
draw::rect pdiff 10.585 2.06 $c_s1 $template::pdiff_y2
draw::rect pdiff $c_s1 2.76 $c_s3 $template::pdiff_y2
draw::rect pdiff $c_s3 2.06 14.915 $template::pdiff_y2

saff::gate $c_g1 0.13 0.13
saff::gate $c_g2 0.13 0.30
saff::gate $c_g3 0.13 0.30
saff::gate $c_g4 0.13 0.13

# rails
saff::column ndc $c_s0 0.34 1.00 0.0 0.97
saff::column ndc $c_s4 0.34 1.00 0.0 0.97
saff::column pdc $c_s0 2.13 2.99 2.08 3.36
saff::column pdc $c_s2 2.83 2.99 2.78 3.36
saff::column pdc $c_s4 2.13 2.99 2.08 3.36

# QI: pMOS drain down to the nMOS drain over the QB gate
saff::column pdc $c_s1 2.83 2.99 1.155 3.04
saff::column ndc $c_s2a 0.34 1.00 0.37 1.365
draw::rect m1 [expr {$c_s1 - 0.08}] 1.155 [expr {$c_s2a + 0.08}] 1.365

# QB: likewise over the QI gate
saff::column ndc $c_s2b 0.34 1.00 0.37 1.365
saff::column pdc $c_s3 2.83 2.99 1.155 3.04
draw::rect m1 [expr {$c_s2b - 0.08}] 1.155 [expr {$c_s3 + 0.08}] 1.365

# ------------------------------------------------------------------
# output inverter: Q = !QB
# ------------------------------------------------------------------
# pMOS: VDD | MP11 QB | Q
# nMOS: VSS | MN18 QB | Q
# The sources are the latch's right rail columns. The gate stands
# 0.415 um off the drain, so that its QB landing keeps 0.18 um from the
# Q pin, which is widened over the access column at x = 15.60.

set o_g1 15.17
set o_s1 15.585

draw::rect ndiff $c_s4 0.27 15.735 1.07
draw::rect pdiff $c_s4 $template::pdiff_y1 15.735 $template::pdiff_y2

saff::gate $o_g1 0.13 0.13

# Q drains
draw::contact_column ndc $o_s1 0.34 1.00
draw::contact_column pdc $o_s1 2.00 2.99
draw::rect m1 15.495 0.32 15.71 3.04

# ------------------------------------------------------------------
# Metal2 tracks
# ------------------------------------------------------------------
# QB runs between quiet nets and away from RB and QI. Capturing a 0
# pulls RB down while QB rises, and with the two on neighbouring tracks
# that capture did not finish within the pulse after a rising CLK edge.

# 1: DB
saff::via 0.765 1
saff::via 5.355 1
saff::lane $b_g3 1
saff::run 1 0.765 $b_g3

# 2: SB
saff::via 4.515 2
saff::via $b_s0 2
saff::lane $c_g1 2
saff::run 2 4.515 $c_g1

# 3: DI
saff::via 1.815 3
saff::via 3.165 3
saff::lane $b_g2 3
saff::run 3 1.815 $b_g2

# 4: QB
# The pads on the MP10, MP6 and output gates are drawn long to meet the
# Metal1 area rule.
saff::via 6.195 4
draw::rect m1 [expr {$b_g4 - 0.105}] 1.46 [expr {$b_g4 + 0.105}] 1.91
saff::via $b_g4 4
draw::rect m1 [expr {$c_g2 - 0.105}] 1.55 [expr {$c_g2 + 0.105}] 2.00
saff::via $c_g2 4
saff::via $c_s3 4
draw::rect m1 [expr {$o_g1 - 0.105}] 1.55 [expr {$o_g1 + 0.105}] 2.00
saff::via $o_g1 4
saff::run 4 6.195 $o_g1

# 5: PC
saff::via 5.355 5
saff::via $b_s2 5
saff::run 5 5.355 $b_s2

# 6 and 1: RB
# RB changes track at the keeper, so that only its left part runs
# beside QI. The right part shares track 1 with DB.
saff::via 2.325 6
saff::via $b_s3 6
saff::run 6 2.325 $b_s3
saff::via $b_s4 1
saff::lane $c_g4 1
saff::run 1 $b_s4 $c_g4

# 7: QI
saff::via 4.005 7
saff::lane $b_g1 7
saff::via $c_s1 7
saff::lane $c_g3 7
saff::run 7 4.005 $c_g3

saff::cuts

# ------------------------------------------------------------------
# net labels and pins
# ------------------------------------------------------------------

foreach {name x1 y1 x2 y2} [list \
        SB [expr {$b_s0 + 0.2}] 0.80 [expr {$b_s1 - 0.2}] 0.96 \
        RB [expr {$b_s3 + 0.2}] 0.80 [expr {$b_s4 - 0.2}] 0.96 \
        QB [expr {$c_s2b + 0.2}] 1.155 [expr {$c_s3 - 0.2}] 1.365 \
        QI [expr {$c_s1 - 0.08}] 1.155 [expr {$c_s2a + 0.08}] 1.365] {
    box values [draw::um $x1] [draw::um $y1] [draw::um $x2] [draw::um $y2]
    label $name c m1
}

draw::pin PULS 4.415 1.575 5.22 1.785 input signal
draw::pin Q 15.495 0.32 15.71 3.04 output signal
draw::rail_pins
draw::finish $layout
