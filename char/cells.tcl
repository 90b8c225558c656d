# ------------------------------------------------------------------
# cells.tcl : what the characteriser measures on each cell
# ------------------------------------------------------------------

namespace eval cells {

    # input slew grid (20 to 80 %), ns
    variable slews {0.01 0.04 0.12 0.35 1.0}

    # Per cell: kind (comb, pulse, latch, or tap for any cell without
    # signal pins), the outputs with their Liberty function, the load
    # grid in pF and the settling time in ns that each half period
    # allows after the input ramp. A pulse cell names its clock input
    # and pulse output, and the CLK high and low times in ns between
    # which its min_pulse_width is searched. ag_dpg still makes a full
    # pulse at ss into about 55 fF, so its grid ends at 45 fF, past a
    # group of four flops (about 37 fF). An output whose function is a
    # constant has no arcs, so a cell with only such outputs takes no
    # loads or settle, and its outputs get no max_capacitance, as in
    # the kit's tie cells.
    #
    # A latch names its data, enable and output pins, and its storage
    # nodes with the level each holds as a function of D, PULS and Q.
    # Its data arc settles for settle ns, and its enable arc and every
    # search run for enable_settle ns after their last edge.
    #
    # Setup and hold are searched on the narrowest and the widest pulse
    # that the driver delivers to the far flop (probe) of the fixture
    # deck at that corner, and the larger result is kept. The PULS slew
    # index is the fall slew of the narrowest pulse times each of
    # enable_factors, rounded to 1 ps, from the driver's smallest load
    # to the group. The capture window is searched on a straight ramp
    # between the two PULS widths (ns, 50 % to 50 %).
    variable table {
        ag_tap {
            kind    tap
        }
        ag_fill {
            kind    tap
        }
        ag_inv_1 {
            kind    comb
            outputs {Y "!A"}
            loads   {0.001 0.004 0.012 0.03 0.08}
            settle  2.0
        }
        ag_inv_2 {
            kind    comb
            outputs {Y "!A"}
            loads   {0.002 0.008 0.024 0.06 0.16}
            settle  2.0
        }
        ag_inv_4 {
            kind    comb
            outputs {Y "!A"}
            loads   {0.004 0.016 0.048 0.12 0.32}
            settle  2.0
        }
        ag_clkbuf_4 {
            kind    comb
            outputs {X "A"}
            loads   {0.002 0.01 0.035 0.1 0.25}
            settle  2.0
        }
        ag_buf_4 {
            kind    comb
            outputs {X "A"}
            loads   {0.002 0.01 0.035 0.1 0.25}
            settle  2.0
        }
        ag_clkbuf_16 {
            kind    comb
            outputs {X "A"}
            loads   {0.004 0.03 0.1 0.3 0.6}
            settle  2.0
        }
        ag_tiehl {
            kind    comb
            outputs {HI "1" LO "0"}
        }
        ag_dpg {
            kind    pulse
            clock   CLK
            output  PULS
            loads   {0.004 0.01 0.02 0.03 0.045}
            settle  1.2
            widths  {0.25 1.5}
        }
        ag_ndetsaff {
            kind           latch
            data           D
            enable         PULS
            output         Q
            nodes          {Q Q  QI Q  QB !Q  SB "!Q | (D ^ Q)"  RB "Q | (D ^ Q)"}
            loads          {0.001 0.004 0.01 0.02 0.03}
            settle         2.0
            driver         ag_dpg
            fixture        bench/dpg_pulse.sp
            probe          F4
            enable_factors {0.25 0.5 0.75 1.0}
            widths         {0.05 0.8}
            enable_settle  1.0
        }
    }
}

proc cells::names {} {
    variable table
    return [dict keys $table]
}

proc cells::get {cell} {
    variable table
    if {![dict exists $table $cell]} {
        error "cells: no description of $cell"
    }
    return [dict get $table $cell]
}

# ------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------

# input pins named in a function, in order of appearance
proc cells::inputs {function} {
    set names {}
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Value of a Liberty function (! & * | + ^, parentheses and the
# constants 0 and 1) for a dict of input values 0 or 1.
proc cells::evaluate {function values} {
    if {[regexp {[^A-Za-z0-9_!&*|+^() \t]} $function bad]} {
        error "evaluate: '$bad' is not a Liberty operator this reader takes, in '$function'"
    }
    set text [string map {* & + |} $function]
    set expression ""
    set operands 0
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!&|^()]} $text] {
        switch -- $token {
            ! { append expression "!" }
            & { append expression " && " }
            | { append expression " || " }
            ^ { append expression " ^ " }
            ( - ) { append expression $token }
            0 - 1 {
                append expression "($token)"
                incr operands
            }
            default {
                if {[string is digit $token]} {
                    error "evaluate: '$token' is not a Liberty constant (0 or 1), in '$function'"
                }
                if {![dict exists $values $token]} {
                    error "evaluate: no value for $token in '$function'"
                }
                append expression "([dict get $values $token] != 0)"
                incr operands
            }
        }
    }
    if {$operands == 0} {
        error "evaluate: '$function' names no input and no constant"
    }
    if {[catch {expr $expression} result]} {
        error "evaluate: cannot evaluate '$function'"
    }
    return [expr {$result ? 1 : 0}]
}

# a function of no input, such as a tie cell's "1"
proc cells::constant {function} {
    return [expr {[llength [inputs $function]] == 0}]
}

# every combination of values of a list of pins, first pin slowest
proc cells::states {pins} {
    set states {{}}
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [concat $state [list $pin 0]] [concat $state [list $pin 1]]
        }
        set states $next
    }
    return $states
}

# Timing sense of output function against one input, with the side
# states in which the input toggles the output.
proc cells::sense {function pin} {
    set others [lsearch -all -inline -not -exact [inputs $function] $pin]
    set up 0
    set down 0
    set sides {}
    foreach side [states $others] {
        set low  [evaluate $function [dict merge $side [list $pin 0]]]
        set high [evaluate $function [dict merge $side [list $pin 1]]]
        if {$low == $high} {
            continue
        }
        lappend sides $side
        if {$high > $low} {
            incr up
        } else {
            incr down
        }
    }
    if {[llength $sides] == 0} {
        error "sense: $pin does not reach the output of '$function'"
    }
    if {$up && $down} {
        error "sense: '$function' is not unate in $pin"
    }
    return [list [expr {$up ? "positive_unate" : "negative_unate"}] $sides]
}

# Liberty when string of a state, as A&!B
proc cells::when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}
