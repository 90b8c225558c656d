# ------------------------------------------------------------------
# array_plan.tcl : tap junctions of a leaf cell array's row plan
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check_template.tcl]

namespace eval array_plan {}

# width of a leaf cell in sites, from the outline of its .mag
proc array_plan::leaf_sites {folder cell} {
    set path [file join $folder $cell.mag]
    set lines [check_template::read_mag $path]
    set units [check_template::scale $path $lines]
    set width [check_template::outline $path $lines $units]
    return [expr {int(round($width / $template::site_width))}]
}

# per row: its length in sites and the first site of each tap
proc array_plan::taps {rows folder} {
    set result {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "row '$row' is not {index orientation cells}"
        }
        lassign $row index orientation cells
        if {$orientation ni {normal flipped}} {
            error "row $index is '$orientation', not normal or flipped"
        }
        set site 0
        set starts {}
        foreach cell $cells {
            if {$cell eq $template::tap_cell} {
                lappend starts $site
            }
            incr site [leaf_sites $folder $cell]
        }
        lappend result [list $site $starts]
    }
    return $result
}

# the junctions a tap array must hold: rows 0 and 1 flipped against each
# other with tap over tap at every offset from -2 to +2 sites, and row 2
# starting and ending with a tap and holding two taps side by side
proc array_plan::check {rows folder} {
    if {[llength $rows] != 3} {
        error "the plan has [llength $rows] rows, not 3"
    }
    set orientations {}
    foreach row $rows {
        lappend orientations [lindex $row 1]
    }
    if {$orientations ne {normal flipped normal}} {
        error "rows are $orientations, not normal flipped normal"
    }
    set taps [taps $rows $folder]
    set lengths {}
    foreach row $taps {
        lappend lengths [lindex $row 0]
    }
    if {[llength [lsort -unique $lengths]] != 1} {
        error "rows are $lengths sites long, not equal"
    }

    set offsets {}
    foreach lower [lindex $taps 0 1] {
        foreach upper [lindex $taps 1 1] {
            set s [expr {$upper - $lower}]
            if {abs($s) <= 2} {
                lappend offsets $s
            }
        }
    }
    foreach s {-2 -1 0 1 2} {
        if {$s ni $offsets} {
            error "no tap over tap at an offset of $s sites across the VDD joint"
        }
    }

    set top [lindex $taps 2 1]
    set tap_sites [leaf_sites $folder $template::tap_cell]
    set last [expr {[lindex $lengths 0] - $tap_sites}]
    if {[lindex $top 0] != 0 || [lindex $top end] != $last} {
        error "row 2 does not start and end with a tap"
    }
    set pairs 0
    foreach left [lrange $top 0 end-1] right [lrange $top 1 end] {
        if {$right - $left == $tap_sites} {
            incr pairs
        }
    }
    if {$pairs == 0} {
        error "row 2 has no two taps side by side"
    }
    set between 0
    foreach start [lrange $top 1 end-1] {
        if {($start - $tap_sites) ni $top && ($start + $tap_sites) ni $top} {
            incr between
        }
    }
    if {$between == 0} {
        error "row 2 has no tap between row cells"
    }
    return [lsort -integer $offsets]
}
