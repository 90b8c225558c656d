#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# check_template.tcl : pSD band and outline of every leaf .mag
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval check_template {}

# the lines of a .mag, refusing a file that is not one
proc check_template::read_mag {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path: not a Magic layout (first line is not 'magic')"
    }
    return $lines
}

# file units per um, from the magscale line (default 1 1 is 0.01 um)
proc check_template::scale {path lines} {
    set found [lsearch -all -inline -glob $lines "magscale *"]
    if {[llength $found] == 0} {
        return 100.0
    }
    if {[llength $found] > 1} {
        error "$path: more than one magscale line"
    }
    set words [lrange [lindex $found 0] 1 end]
    if {[llength $words] != 2 || ![string is integer -strict [lindex $words 0]] \
            || ![string is integer -strict [lindex $words 1]] || [lindex $words 0] <= 0} {
        error "$path: garbled magscale line '[lindex $found 0]'"
    }
    lassign $words numerator denominator
    return [expr {100 * $denominator / double($numerator)}]
}

# values of a 'string NAME ...' property line, or the word absent
proc check_template::property {path lines name} {
    set pattern "^string [string map {. \\.} $name](\\s|\$)"
    set found [lsearch -all -inline -regexp $lines $pattern]
    if {[llength $found] == 0} {
        return absent
    }
    if {[llength $found] > 1} {
        error "$path: $name is given more than once"
    }
    return [lrange [regexp -inline -all {\S+} [lindex $found 0]] 2 end]
}

# rectangles of four integers each, or an error naming what is wrong
proc check_template::rect_values {path name values} {
    if {[llength $values] == 0} {
        error "$path: $name has no value (Magic drops it on save; restore the line)"
    }
    if {[llength $values] % 4 != 0} {
        error "$path: $name has [llength $values] values, not 4 for each rectangle ('$values')"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "$path: $name value '$value' is not an integer"
        }
    }
    return $values
}

# one rectangle of four integers
proc check_template::box_values {path name values} {
    rect_values $path $name $values
    if {[llength $values] != 4} {
        error "$path: $name has [llength $values] values, not 4 ('$values')"
    }
    return $values
}

# rectangles as a sorted list of 4-lists, for a comparison in any order
proc check_template::rect_set {values} {
    set rects {}
    foreach {x1 y1 x2 y2} $values {
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    return [lsort $rects]
}

# cell width in um from FIXED_BBOX, checked against the site and height
proc check_template::outline {path lines units} {
    set values [property $path $lines FIXED_BBOX]
    if {$values eq "absent"} {
        error "$path: no FIXED_BBOX property (the cell outline)"
    }
    lassign [box_values $path FIXED_BBOX $values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "$path: outline does not start at the origin ($x1 $y1)"
    }
    set width  [expr {$x2 / $units}]
    set height [expr {$y2 / $units}]
    if {abs($height - $template::height) > 1e-6} {
        error "$path: outline is [format %.3f $height] um high, not $template::height um"
    }
    set sites [expr {$width / $template::site_width}]
    if {$width <= 0 || abs($sites - round($sites)) > 1e-6} {
        error "$path: width [format %.3f $width] um is not a whole number of $template::site_width um sites"
    }
    return $width
}

# signal ports as {name x1 y1 x2 y2} in um, from rlabel and port lines
proc check_template::signal_ports {path lines units} {
    set ports {}
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![string match "rlabel *" $line]} {
            continue
        }
        set next [lindex $lines [expr {$index + 1}]]
        if {![string match "port *" $next]} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] < 8} {
            error "$path: garbled label line '$line'"
        }
        lassign $words - layer x1 y1 x2 y2
        set name [lindex $words end]
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $value]} {
                error "$path: label $name has coordinate '$value', not an integer"
            }
        }
        set use [lindex [regexp -inline -all {\S+} $next] 3]
        if {$use ne "signal"} {
            continue
        }
        if {$layer ne "metal1"} {
            error "$path: signal pin $name is labelled on $layer, not metal1"
        }
        set box [list $name]
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend box [expr {$value / $units}]
        }
        lappend ports $box
    }
    return $ports
}

# Via1 landings inside one pin box: cut 0.19 um, 0.01 um of Metal1
# around it and 0.05 um at the ends along one axis (V1.c, V1.c1)
proc check_template::landings {width x1 y1 x2 y2} {
    set side 0.105
    set end  0.145
    set points {}
    set columns [expr {int(round($width / $template::site_width))}]
    for {set i 0} {$i < $columns} {incr i} {
        set x [template::pin_x $i]
        foreach k $template::pin_tracks {
            set y [template::track_y $k]
            foreach {half_x half_y} [list $side $end $end $side] {
                if {$x - $half_x >= $x1 - 1e-6 && $x + $half_x <= $x2 + 1e-6
                        && $y - $half_y >= $y1 - 1e-6 && $y + $half_y <= $y2 + 1e-6} {
                    lappend points [list $x $y]
                    break
                }
            }
        }
    }
    return $points
}

# every signal pin covers the template's number of access points
proc check_template::pin_access {path lines units width} {
    set names {}
    foreach port [signal_ports $path $lines $units] {
        lassign $port name x1 y1 x2 y2
        set points [landings $width $x1 $y1 $x2 $y2]
        if {[llength $points] < $template::pin_points} {
            error "$path: pin $name covers [llength $points] Via1 access point(s), the template needs $template::pin_points"
        }
        lappend names $name
    }
    return $names
}

# kit rules that the hole of ag_tap's band must keep, in um
namespace eval check_template {
    variable psd_width      0.31
    variable psd_hole_area  0.25
    variable nwell_tie_encl 0.24
    variable tie_min        0.30
}

# the rules of a tap hole {x1 y1 x2 y2} in a cell of width w; returns
# the broken ones, each with its value
proc check_template::tap_hole_rules {hole width} {
    variable psd_width
    variable psd_hole_area
    variable nwell_tie_encl
    variable tie_min
    lassign $hole x1 y1 x2 y2
    set margin $template::band_margin
    set clear  $template::tie_band_clear
    set broken {}

    set pieces [list \
        above [expr {$template::band_y2 - $y2}] \
        below [expr {$y1 - $template::band_y1}] \
        left  [expr {$x1 + $margin}] \
        right [expr {$width + $margin - $x2}]]
    foreach {side value} $pieces {
        if {$value < $psd_width - 1e-9} {
            lappend broken [format "band %s the hole %.3f um, under pSD.a %.2f um" $side $value $psd_width]
        }
    }
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    if {$area < $psd_hole_area - 1e-9} {
        lappend broken [format "hole %.4f um2, under pSD.l %.2f um2" $area $psd_hole_area]
    }
    set tie_w [expr {$x2 - $x1 - 2 * $clear}]
    set tie_h [expr {$y2 - $y1 - 2 * $clear}]
    if {$tie_w < $tie_min - 1e-9 || $tie_h < $tie_min - 1e-9} {
        lappend broken [format "N tie %.3f x %.3f um holds no contact (%.2f um)" $tie_w $tie_h $tie_min]
    }
    set encl [expr {$y1 + $clear - $template::nwell_y1}]
    if {$encl < $nwell_tie_encl - 1e-9} {
        lappend broken [format "N tie %.3f um above the NWell edge, under NW.e %.2f um" $encl $nwell_tie_encl]
    }
    return $broken
}

# the check of one leaf .mag; returns a one-line summary
proc check_template::cell {path} {
    set lines [read_mag $path]
    set units [scale $path $lines]
    set width [outline $path $lines $units]
    set cell  [file rootname [file tail $path]]
    set hint  [property $path $lines MASKHINTS_PSD]
    set pins  [pin_access $path $lines $units $width]

    if {$hint eq "absent"} {
        error "$path: no MASKHINTS_PSD line, so the cell has no pSD band"
    }
    set band [rect_values $path MASKHINTS_PSD $hint]

    # compare in 0.005 um units
    set factor [expr {$template::units_per_um / double($units)}]
    set found {}
    foreach value $band {
        lappend found [format %g [expr {$value * $factor}]]
    }
    set wanted [template::cell_band $cell $width]
    set owner [expr {$cell eq $template::tap_cell ? "$cell's" : "the template's"}]
    if {[rect_set $found] ne [rect_set $wanted]} {
        error "$path: pSD band is {$found}, $owner is {$wanted} (0.005 um units)"
    }
    if {$cell eq $template::tap_cell} {
        set broken [tap_hole_rules $template::tap_hole $width]
        if {[llength $broken] > 0} {
            error "$path: the hole of the template's tap band breaks [join $broken {; }]"
        }
        set hole {}
        foreach value $template::tap_hole {
            lappend hole [template::units $value]
        }
        return "$cell: band {$wanted} around the hole {$hole} for a width of [format %.2f $width] um"
    }
    set reach "no signal pin"
    if {[llength $pins] > 0} {
        set reach "pins [join $pins {, }] reachable"
    }
    return "$cell: band {$wanted} for a width of [format %.2f $width] um, $reach"
}

# every .mag given; prints a line each and returns the failures
proc check_template::run {paths} {
    set failures 0
    if {[llength $paths] == 0} {
        puts stderr "check_template: no .mag file given"
        return 1
    }
    foreach path $paths {
        if {[catch {cell $path} message]} {
            puts stderr "FAIL $message"
            incr failures
        } else {
            puts "ok   $message"
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {[check_template::run $argv] > 0}]
}
