# ------------------------------------------------------------------
# template.tcl : every number of the 8-track cell template
# ------------------------------------------------------------------
# Lengths are in um. Magic internal units are 0.005 um.

namespace eval template {
    variable units_per_um 200

    # row and site
    variable height       3.36
    variable site_width   0.48
    variable site_name    ag_site
    variable tracks       8
    variable track_pitch  0.42

    # supply rails on Metal1, centred on the cell edges
    variable rail_width   0.28

    # pin access grid: Metal2 points on site centres
    variable pin_x0       0.24
    variable pin_tracks   {2 3 4 5 6}
    variable pin_points   2

    # wells and implant
    variable nwell_margin 0.24
    variable nwell_y1     1.62
    variable nwell_y2     3.70
    variable band_margin  0.08
    variable band_y1      1.62
    variable band_y2      3.36

    # device regions
    variable ndiff_y1     0.27
    variable ndiff_y2     1.31
    variable pdiff_y1     1.93
    variable pdiff_y2     3.06
    variable gate_track   4
    variable nmos_w_max   1.04
    variable pmos_w_max   1.13

    # keep-out from the left and right cell edges
    variable keepout_activ 0.105
    variable keepout_poly  0.09
    variable keepout_metal 0.09

    # well ties, ag_tap only
    variable tap_cell        ag_tap
    variable tap_max_gap     36.0
    variable tie_band_clear  0.03

    # filler, one site with rails, NWell and band only
    variable fill_cell       ag_fill

    # ag_tap carries the band too, with an enclosed hole around its N tie
    # (x1 y1 x2 y2 in um): 0.31 um of band below it and above it to the
    # VDD edge (pSD.a), 0.23 um beside it to each side, which with the
    # band margin gives 0.31 um at a row end; 0.50 x 1.12 um (pSD.l)
    variable tap_hole        {0.23 1.93 0.73 3.05}
}

# a length in um as Magic internal units, refusing off-grid values
proc template::units {um} {
    variable units_per_um
    set value [expr {$um * $units_per_um}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        error "template: $um um is not on the 0.005 um grid"
    }
    return $rounded
}

# the pSD band of a row cell of width w, in internal units
proc template::band {width} {
    variable band_margin
    variable band_y1
    variable band_y2
    return [list [units [expr {-$band_margin}]] [units $band_y1] \
                [units [expr {$width + $band_margin}]] [units $band_y2]]
}

# the band of ag_tap of width w: four rectangles around the hole, below,
# above, left and right of it, in internal units
proc template::tap_band {width} {
    variable band_margin
    variable band_y1
    variable band_y2
    variable tap_hole
    lassign $tap_hole hx1 hy1 hx2 hy2
    set x1 [expr {-$band_margin}]
    set x2 [expr {$width + $band_margin}]
    set rects [list \
        [list $x1 $band_y1 $x2 $hy1] \
        [list $x1 $hy2 $x2 $band_y2] \
        [list $x1 $hy1 $hx1 $hy2] \
        [list $hx2 $hy1 $x2 $hy2]]
    set values {}
    foreach rect $rects {
        foreach value $rect {
            lappend values [units $value]
        }
    }
    return $values
}

# the N tie of ag_tap inside its hole, pSD.d1 clear of the band, in um
proc template::tap_tie {} {
    variable tap_hole
    variable tie_band_clear
    lassign $tap_hole hx1 hy1 hx2 hy2
    set c $tie_band_clear
    return [list [expr {$hx1 + $c}] [expr {$hy1 + $c}] \
                [expr {$hx2 - $c}] [expr {$hy2 - $c}]]
}

# the band of any leaf cell, in internal units
proc template::cell_band {cell width} {
    variable tap_cell
    if {$cell eq $tap_cell} {
        return [tap_band $width]
    }
    return [band $width]
}

# the NWell rectangle of a row cell of width w, in um
proc template::nwell {width} {
    variable nwell_margin
    variable nwell_y1
    variable nwell_y2
    return [list [expr {-$nwell_margin}] $nwell_y1 \
                [expr {$width + $nwell_margin}] $nwell_y2]
}

# y of Metal1 track k
proc template::track_y {k} {
    variable track_pitch
    return [expr {$k * $track_pitch}]
}

# x of pin access column i
proc template::pin_x {i} {
    variable pin_x0
    variable site_width
    return [expr {$pin_x0 + $i * $site_width}]
}
