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
