#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# clkbuf_skew.tcl : rise against fall delay of a clock buffer
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech files.tcl]
source [file join $here .. char spice.tcl]
source [file join $here .. char pool.tcl]

namespace eval clkbuf_skew {
    # input rises at start, falls once the slowest edge has settled
    variable start  2e-10
    variable settle 1.2e-9
    variable step   1e-12
}

# ------------------------------------------------------------------
# grid
# ------------------------------------------------------------------

# A grid axis as SPICE values with one suffix (20f or 50p), rising,
# returned as numbers.
proc clkbuf_skew::axis {text suffix what} {
    set exponent [dict get {f -15 p -12} $suffix]
    set values {}
    foreach item [split $text ,] {
        if {![regexp "^(\[0-9\]+(\\.\[0-9\]+)?)$suffix\$" $item -> number]} {
            error "$what '$item' is not a number with the suffix $suffix"
        }
        if {$number <= 0} {
            error "$what '$item' is not positive"
        }
        set value [expr {double("${number}e$exponent")}]
        if {[llength $values] > 0 && $value <= [lindex $values end]} {
            error "$what do not rise at '$item'"
        }
        lappend values $value
    }
    if {[llength $values] < 2} {
        error "$what '$text' has fewer than two values"
    }
    return $values
}

proc clkbuf_skew::label {value suffix} {
    set scale [dict get {f 1e-15 p 1e-12} $suffix]
    return [format %g [expr {$value / $scale}]]$suffix
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

# One transient for each load and slew (20 to 80 %), a straight ramp
# up and back down, both 50 % delays printed as one result line.
proc clkbuf_skew::deck {cell header netlist loads slews} {
    variable start
    variable settle
    variable step
    set ramp_max [expr {[lindex $slews end] / 0.6}]
    set fall [expr {$start + $ramp_max + $settle}]
    set stop [expr {$fall + $ramp_max + $settle}]

    set lines [list "* $cell rise and fall delay match" \
                   ".include $header" ".include $netlist" "" \
                   ".param cload=[label [lindex $loads 0] f] slew=[label [lindex $slews 0] p]" \
                   ".param ramp={slew/0.6}" \
                   "vdd VDD 0 {vdd}" "vss VSS 0 0" \
                   "vin A 0 pwl(0 0 $start 0 {$start+ramp} {vdd} $fall {vdd} {$fall+ramp} 0)" \
                   "xdut A X VDD VSS $cell" \
                   "cload X 0 {cload}" \
                   "" ".control" "set num_threads=1"]
    set load_index 0
    foreach load $loads {
        set slew_index 0
        foreach slew $slews {
            lappend lines "alterparam cload = [label $load f]" "alterparam slew = [label $slew p]" "reset" \
                "tran $step $stop" \
                "let half = v(vdd)\[0\] / 2" \
                "meas tran rise_delay trig v(a) val=\$&half rise=1 targ v(x) val=\$&half rise=1" \
                "meas tran fall_delay trig v(a) val=\$&half fall=1 targ v(x) val=\$&half fall=1" \
                "echo \"result point load=$load_index slew=$slew_index rise=\$&rise_delay fall=\$&fall_delay\""
            incr slew_index
        }
        incr load_index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

# Skew of every grid point, 200 |rise - fall| / (rise + fall), and
# the worst point. A result names its point by load and slew index,
# and every point must be in the log exactly once.
proc clkbuf_skew::measure {log loads slews} {
    set found [dict create]
    foreach row [spice::results $log] {
        if {[dict get $row name] ne "point"} {
            error "result line '[dict get $row name]' is not a grid point"
        }
        foreach key {load slew rise fall} {
            if {![dict exists $row $key]} {
                error "a point has no $key"
            }
        }
        dict with row {}
        if {![string is entier -strict $load] || ![string is entier -strict $slew]} {
            error "point load=$load slew=$slew does not name grid indices"
        }
        set key [list [expr {$load}] [expr {$slew}]]
        if {[dict exists $found $key]} {
            error "point load=$load slew=$slew is reported twice"
        }
        if {$rise <= 0 || $fall <= 0} {
            error "point load=$load slew=$slew has a delay of rise $rise s, fall $fall s"
        }
        dict set found $key [list $rise $fall]
    }

    set points {}
    set worst ""
    set load_index 0
    foreach load $loads {
        set slew_index 0
        foreach slew $slews {
            set key [list $load_index $slew_index]
            if {![dict exists $found $key]} {
                error "no result at load [label $load f], slew [label $slew p]"
            }
            lassign [dict get $found $key] rise fall
            set skew [expr {200.0 * abs($rise - $fall) / ($rise + $fall)}]
            set point [dict create load $load slew $slew rise $rise fall $fall skew $skew]
            lappend points $point
            if {$worst eq "" || $skew > [dict get $worst skew]} {
                set worst $point
            }
            dict unset found $key
            incr slew_index
        }
        incr load_index
    }
    if {[dict size $found] > 0} {
        error "result off the grid at index [join [dict keys $found] {, }]"
    }
    return [dict create points $points worst $worst]
}

proc clkbuf_skew::report {result} {
    set lines {}
    foreach point [dict get $result points] {
        dict with point {}
        lappend lines [format "point load=%s slew=%s rise_ps=%.2f fall_ps=%.2f skew_pct=%.2f" \
                           [label $load f] [label $slew p] [expr {$rise * 1e12}] [expr {$fall * 1e12}] $skew]
    }
    set worst [dict get $result worst]
    lappend lines [format "skew_max_pct = %.2f" [dict get $worst skew]] \
        [format "rise_ps = %.2f" [expr {[dict get $worst rise] * 1e12}]] \
        [format "fall_ps = %.2f" [expr {[dict get $worst fall] * 1e12}]] \
        "worst load=[label [dict get $worst load] f] slew=[label [dict get $worst slew] p]"
    return [join $lines \n]
}

# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

proc clkbuf_skew::main {arguments} {
    global env
    if {[llength $arguments] != 3} {
        error "usage: clkbuf_skew.tcl CELL LOADS SLEWS, as ag_clkbuf_4 5f,20f,60f 20p,50p,200p"
    }
    lassign $arguments cell load_text slew_text
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "cell '$cell' is not a subcircuit name"
    }
    set loads [axis $load_text f loads]
    set slews [axis $slew_text p slews]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file join $env(SIGNOFF_DIR) clkbuf_skew]
    file delete -force $folder
    set text [deck $cell $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $loads $slews]
    pool::run [list [list $cell $folder [spice::prepare $folder $text]]] 1
    return [report [measure [spice::log $folder] $loads $slews]]
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {clkbuf_skew::main $argv} message]} {
        puts stderr "clkbuf_skew: $message"
        exit 1
    }
    puts $message
}
