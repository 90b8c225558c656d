#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# hold.tcl : storage node shift under a DC test current
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach file {spice.tcl pool.tcl} {
    source [file join $here .. char $file]
}

namespace eval hold {
    variable fixture   [file join $::here dpg_pulse.sp]
    variable flop      ag_ndetsaff
    variable generator ag_dpg
    variable inner     {SB RB QI QB}
    variable nodes     {SB RB QI QB}
    variable flops     4

    # test current (A) and Q load (F)
    variable current   10e-9
    variable load      10e-15

    # settled levels and resting PULS, as a share of vdd
    variable rail_margin 0.1

    # captured Q and final D, one pair per flop, rotated from run to run
    variable states    {{0 0} {1 1} {0 1} {1 0}}
    variable clocks    {high low}

    # stimulus times, s
    variable edges     {1e-9 3e-9}
    variable capture   2e-9
    variable change    4.5e-9
    variable ramp      100e-12
    variable stop      6.5e-9
    variable step      10e-12
}

# The kit's .spiceinit loads the OSDI models from $PDK_ROOT.
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------
# netlist with the inner nets as ports
# ------------------------------------------------------------------

proc hold::lines {text} {
    return [split [regsub -all {\n[ \t]*\+[ \t]*} $text " "] \n]
}

# Line indices of the .subckt and .ends of a cell, or {} when the
# cell is not in the netlist.
proc hold::find_subckt {lines cell} {
    set start -1
    set index 0
    foreach line $lines {
        set keyword [string tolower [lindex $line 0]]
        if {$start < 0 && $keyword eq ".subckt" && [string equal -nocase [lindex $line 1] $cell]} {
            set start $index
        } elseif {$start >= 0 && $keyword eq ".ends"} {
            return [list $start $index]
        }
        incr index
    }
    if {$start >= 0} {
        error "$cell has no .ends"
    }
    return {}
}

proc hold::ports {text cell} {
    set lines [lines $text]
    set found [find_subckt $lines $cell]
    if {$found eq ""} {
        error "no .subckt $cell in the netlist"
    }
    return [lrange [lindex $lines [lindex $found 0]] 2 end]
}

# Every token of the element lines of a subcircuit but the element
# name and key=value parameters, upper case. Model names come along,
# which does no harm to a net lookup.
proc hold::nets {lines first last} {
    set nets {}
    foreach line [lrange $lines $first+1 $last-1] {
        if {[regexp {^\s*([*$;.]|$)} $line]} {
            continue
        }
        foreach token [lrange [regsub -all {\s*=\s*} $line =] 1 end] {
            if {[string first = $token] < 0} {
                dict set nets [string toupper $token] 1
            }
        }
    }
    return [dict keys $nets]
}

# The netlist with SB, RB, QI and QB appended to the flop's ports.
proc hold::expose {text} {
    variable flop
    variable generator
    variable inner
    set lines [lines $text]

    foreach cell [list $generator $flop] {
        if {[find_subckt $lines $cell] eq ""} {
            error "no .subckt $cell in the netlist"
        }
    }
    lassign [find_subckt $lines $flop] first last
    set header [lindex $lines $first]
    set ports [lmap port [lrange $header 2 end] {string toupper $port}]
    if {"Q" ni $ports} {
        error "$flop has no port Q"
    }

    set nets [nets $lines $first $last]
    foreach net $inner {
        if {$net in $ports} {
            continue
        }
        if {$net ni $nets} {
            error "$flop has no net $net to probe"
        }
        append header " $net"
    }
    return [join [lreplace $lines $first $first $header] \n]
}

# ------------------------------------------------------------------
# states
# ------------------------------------------------------------------

# Every run as {name clock rotation}. Four rotations at each clock
# level give every flop every state once.
proc hold::runs {} {
    variable clocks
    variable states
    set runs {}
    foreach clock $clocks {
        for {set rotation 0} {$rotation < [llength $states]} {incr rotation} {
            lappend runs [list ${clock}_[expr {$rotation + 1}] $clock $rotation]
        }
    }
    return $runs
}

# captured Q and final D of flop k (from 1)
proc hold::state {rotation flop} {
    variable states
    return [lindex $states [expr {($flop - 1 + $rotation) % [llength $states]}]]
}

# While PULS is low, D precharges SB (D low) or RB (D high) and the
# keeper holds the other at the level of the capture.
proc hold::expected {node captured data} {
    switch -- $node {
        QI { return $captured }
        QB { return [expr {!$captured}] }
        SB { return [expr {$data ? !$captured : 1}] }
        RB { return [expr {$data ? 1 : $captured}] }
    }
    error "no expected level for node $node"
}

# as c1_q0_d1: clock, captured Q, final D
proc hold::state_name {clock captured data} {
    return c[expr {$clock eq "high"}]_q${captured}_d$data
}

proc hold::state_words {clock captured data} {
    if {$captured == $data} {
        return "clock stopped $clock, D $data captured"
    }
    return "clock stopped $clock, D $captured captured then changed to $data"
}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

# Every R and C line of the pulse bench, so that ag_dpg drives the
# same PULS wire in both benches.
proc hold::wire {} {
    variable fixture
    set wire {}
    foreach line [split [files::read_text $fixture wire] \n] {
        if {[regexp -nocase {^[rc]\S*\s} $line]} {
            lappend wire $line
        }
    }
    if {[llength $wire] == 0} {
        error "no R or C line in $fixture"
    }
    return $wire
}

proc hold::instance {name cell ports connections} {
    set line $name
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $connections $key]} {
            error "$cell has port $port, which the bench does not drive"
        }
        append line " " [dict get $connections $key]
    }
    return "$line $cell"
}

proc hold::level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

# A source that steps through levels at the given times. Its dc value
# is the last level, which an operating point uses in place of the
# waveform.
proc hold::stepped_source {name net times bits} {
    variable ramp
    set level [level [lindex $bits 0]]
    set points [list 0 $level]
    foreach time $times bit [lrange $bits 1 end] {
        set next [level $bit]
        lappend points [format %g $time] $level [format %g [expr {$time + $ramp}]] $next
        set level $next
    }
    return "$name $net 0 dc $level pwl([join $points])"
}

proc hold::circuit {title header netlist text clock rotation} {
    variable flop
    variable generator
    variable flops
    variable nodes
    variable edges
    variable capture
    variable change
    variable load

    set lines [list $title ".include $header" ".include $netlist" ""]

    lappend lines "* supplies, clock and pulse generator"
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0"
    set clock_bits [expr {$clock eq "high" ? {1 0 1} : {0 1 0}}]
    lappend lines [stepped_source vclk CLK $edges $clock_bits]
    lappend lines [instance xdpg $generator [ports $text $generator] {CLK CLK PULS PULS VDD VDD VSS VSS}]

    lappend lines "" "* PULS wire"
    lappend lines {*}[wire]

    set flop_ports [ports $text $flop]
    for {set k 1} {$k <= $flops} {incr k} {
        lassign [state $rotation $k] captured data
        lappend lines "" "* flop $k, [state_words $clock $captured $data]"
        set connections [dict create D D$k PULS F$k Q Q$k VDD VDD VSS VSS]
        foreach node $nodes {
            dict set connections $node $node$k
        }
        lappend lines [instance xflop$k $flop $flop_ports $connections]
        lappend lines "cload$k Q$k 0 $load"
        lappend lines [stepped_source vd$k D$k [list $capture $change] \
                           [list [expr {!$captured}] $captured $data]]
        foreach node $nodes {
            lappend lines "itest_[string tolower $node$k] 0 $node$k dc 0"
        }
    }
    return $lines
}

# the storage nodes and PULS of every flop, as ngspice vectors
proc hold::vectors {} {
    variable flops
    variable nodes
    set vectors {}
    for {set k 1} {$k <= $flops} {incr k} {
        foreach node [concat $nodes F] {
            lappend vectors [string tolower $node$k]
        }
    }
    return $vectors
}

# Each node is printed as its level and as its drop from VDD, because
# echo gives six digits and a node held at VDD moves by well under
# 1 mV.
proc hold::report {name vector {index ""}} {
    if {$index eq ""} {
        return [list "let drop_$vector = vdd - $vector" \
                    "echo \"result ${name}_$vector level=\$&$vector drop=\$&drop_$vector\""]
    }
    return [list "let level_$vector = $vector\[$index\]" \
                "let drop_$vector = vdd\[$index\] - level_$vector" \
                "echo \"result ${name}_$vector level=\$&level_$vector drop=\$&drop_$vector\""]
}

proc hold::settle_deck {header netlist text clock rotation} {
    variable stop
    variable step
    set lines [circuit "* ag_ndetsaff hold states, settling" $header $netlist $text $clock $rotation]
    lappend lines "" ".control" "set num_threads=1" \
        "tran $step $stop 0 $step" \
        "wrnodev nodes.ic" \
        "let last = length(time) - 1" \
        "let end_time = time\[last\]" \
        "echo \"result settle time=\$&end_time\""
    foreach vector [vectors] {
        lappend lines {*}[report settled $vector last]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# One operating point without test current, then one with the current
# sourced into and one with it sunk from every node. The plots are
# destroyed before each point, so a point that does not converge
# leaves no vector to print and the run reports an error.
proc hold::hold_deck {header netlist text clock rotation} {
    variable nodes
    variable current
    set lines [circuit "* ag_ndetsaff hold states, test current" $header $netlist $text $clock $rotation]
    lappend lines ".include nodeset.sp"
    lappend lines "" ".control" "set num_threads=1" "op"
    foreach vector [vectors] {
        lappend lines {*}[report stored $vector]
    }
    foreach vector [vectors] {
        if {[string match f* $vector]} {
            continue
        }
        foreach direction {source sink} sign {1 -1} {
            lappend lines "destroy all" \
                "alter itest_$vector dc = [expr {$sign * $current}]" \
                "op" \
                {*}[report $direction $vector]
        }
        lappend lines "alter itest_$vector dc = 0"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# wrnodev writes .ic lines, which an operating point ignores
proc hold::nodeset {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regsub {^\.ic\s} $line ".nodeset " line]} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "no .ic line in the settled node voltages"
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# results
# ------------------------------------------------------------------

# the result rows of a log, by name
proc hold::rows {log} {
    set rows [dict create]
    foreach row [spice::results $log] {
        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            error "two results named $name"
        }
        dict set rows $name $row
    }
    return $rows
}

# A node row, whose level and drop must add up to vdd.
proc hold::node_row {rows name vdd what} {
    if {![dict exists $rows $name]} {
        error "no level of $what"
    }
    set row [dict get $rows $name]
    foreach key {level drop} {
        if {![dict exists $row $key]} {
            error "result $name has no $key"
        }
    }
    set supply [expr {[dict get $row level] + [dict get $row drop]}]
    if {abs($supply - $vdd) > 1e-3} {
        error "result $name gives a supply of [format %.4f $supply] V, not $vdd V"
    }
    return $row
}

# The change between two rows as % of vdd. A node near VDD is taken by
# its drop, which carries the digits that matter.
proc hold::change_pct {reference row vdd} {
    set key [expr {[dict get $reference level] > $vdd / 2 ? "drop" : "level"}]
    return [expr {100.0 * abs([dict get $row $key] - [dict get $reference $key]) / $vdd}]
}

# Settled levels of one run. The transient must have reached its end
# with PULS low and QI and QB at the rails of the captured level. SB and
# RB are not held to a rail here: a node that nothing holds can be left
# anywhere by the last edge, which is what the bench measures.
proc hold::check_settled {rows vdd clock rotation} {
    variable flops
    variable nodes
    variable stop
    variable step
    variable rail_margin
    if {![dict exists $rows settle time]} {
        error "the settling run printed no end time"
    }
    set time [dict get $rows settle time]
    if {abs($time - $stop) > $step} {
        error "the settling transient ended at $time s, not at $stop s"
    }

    set margin [expr {$rail_margin * $vdd}]
    set percent [expr {round($rail_margin * 100)}]
    for {set k 1} {$k <= $flops} {incr k} {
        lassign [state $rotation $k] captured data
        set words [state_words $clock $captured $data]
        set level [dict get [node_row $rows settled_f$k $vdd "PULS in flop $k"] level]
        if {$level > $margin} {
            error "PULS of flop $k settled at [format %.4f $level] V with $words, not within $percent % of ground"
        }
        foreach node {QI QB} {
            set row [node_row $rows settled_[string tolower $node$k] $vdd "$node in flop $k"]
            set rail [expr {[expected $node $captured $data] ? $vdd : 0.0}]
            set level [dict get $row level]
            if {abs($level - $rail) > $margin} {
                error "$node of flop $k settled at [format %.4f $level] V with $words, not within $percent % of [format %g $rail] V, so the state was not set"
            }
        }
    }
}

# Every shift of one run, as dicts of flop, node, clock, captured,
# data, direction, from, to and shift_pct. Each point with current is
# compared with the point without. The point without current is in
# turn compared with the rail of the state (direction none) and is not
# held to a rail, because a node that nothing holds drifts in DC to
# wherever the leakage of its off devices balances. That drift is a
# shift of the node, not a state that failed to set.
proc hold::shifts {settle_log hold_log vdd clock rotation} {
    variable flops
    variable nodes
    variable rail_margin
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < Inf)} {
        error "vdd '$vdd' is not a positive number"
    }
    set settled [rows $settle_log]
    check_settled $settled $vdd $clock $rotation
    set rows [rows $hold_log]

    set shifts {}
    for {set k 1} {$k <= $flops} {incr k} {
        lassign [state $rotation $k] captured data
        set level [dict get [node_row $rows stored_f$k $vdd "PULS in flop $k"] level]
        if {$level > $rail_margin * $vdd} {
            error "PULS of flop $k rests at [format %.4f $level] V with [state_words $clock $captured $data]"
        }
        dict unset rows stored_f$k

        foreach node $nodes {
            set vector [string tolower $node$k]
            set record [dict create flop $k node $node clock $clock captured $captured data $data]
            set rail [expr {[expected $node $captured $data] ? $vdd : 0.0}]
            set before [dict create level $rail drop [expr {$vdd - $rail}]]
            set stored [node_row $rows stored_$vector $vdd "$node in flop $k"]
            lappend shifts [dict merge $record [dict create direction none \
                from [dict get $before level] to [dict get $stored level] \
                shift_pct [change_pct $before $stored $vdd]]]
            foreach direction {source sink} {
                set loaded [node_row $rows ${direction}_$vector $vdd \
                    "$node in flop $k with the test current [dict get {source sourced sink sunk} $direction]"]
                lappend shifts [dict merge $record [dict create direction $direction \
                    from [dict get $stored level] to [dict get $loaded level] \
                    shift_pct [change_pct $stored $loaded $vdd]]]
                dict unset rows ${direction}_$vector
            }
            dict unset rows stored_$vector
        }
    }
    if {[dict size $rows] > 0} {
        error "unexpected results [join [dict keys $rows] {, }]"
    }
    return $shifts
}

# The largest shift over all and per state, and the record of the
# largest (the first of equals).
proc hold::figures {shifts} {
    if {[llength $shifts] == 0} {
        error "no shift to report"
    }
    set worst {}
    set per_state [dict create]
    foreach shift $shifts {
        set value [dict get $shift shift_pct]
        if {$worst eq "" || $value > [dict get $worst shift_pct]} {
            set worst $shift
        }
        set name shift_[state_name [dict get $shift clock] [dict get $shift captured] [dict get $shift data]]_pct
        if {![dict exists $per_state $name] || $value > [dict get $per_state $name]} {
            dict set per_state $name $value
        }
    }
    set figures [dict create shift_max_pct [format %.4f [dict get $worst shift_pct]]]
    foreach name [lsort [dict keys $per_state]] {
        dict set figures $name [format %.4f [dict get $per_state $name]]
    }
    return [list $figures $worst]
}

# rounded first, so that a level a few uV below ground reads 0.0000
proc hold::volts {value} {
    return [format %.4f [expr {round($value * 1e4) / 1e4 + 0.0}]]
}

proc hold::worst_words {worst} {
    dict with worst {
        set cause [dict get {
            none   "with no test current, from its settled level"
            source "with the test current sourced into it"
            sink   "with the test current sunk from it"
        } $direction]
        return "largest shift: $node of flop $flop, [state_words $clock $captured $data], $cause, [volts $from] V to [volts $to] V"
    }
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

# Settles every state, then takes its operating points in a second
# ngspice run with the settled voltages as .nodeset. Runs are named as
# in hold::runs, all of them by default.
proc hold::run {folder header netlist vdd {names ""}} {
    set text [expose [files::read_text $netlist netlist]]
    set cells [file join $folder hold_cells.spice]
    files::write_text $cells $text

    set runs {}
    foreach run [runs] {
        if {$names eq "" || [lindex $run 0] in $names} {
            lappend runs $run
        }
    }
    if {[llength $runs] == 0} {
        error "no run named [join $names {, }]"
    }

    # settle
    set jobs {}
    foreach run $runs {
        lassign $run name clock rotation
        set run_folder [file join $folder $name]
        file delete -force $run_folder
        lappend jobs [list $name $run_folder \
            [spice::prepare $run_folder [settle_deck $header $cells $text $clock $rotation] settle]]
    }
    pool::run $jobs

    # operating points
    set jobs {}
    foreach run $runs {
        lassign $run name clock rotation
        set run_folder [file join $folder $name]
        if {[catch {nodeset [files::read_text [file join $run_folder nodes.ic] nodeset]} nodesets]} {
            error "$name: $nodesets"
        }
        files::write_text [file join $run_folder nodeset.sp] $nodesets
        lappend jobs [list $name $run_folder \
            [spice::prepare $run_folder [hold_deck $header $cells $text $clock $rotation]]]
    }
    pool::run $jobs

    set shifts {}
    foreach run $runs {
        lassign $run name clock rotation
        set run_folder [file join $folder $name]
        if {[catch {
            shifts [spice::log $run_folder settle] [spice::log $run_folder] $vdd $clock $rotation
        } found]} {
            error "$name: $found"
        }
        lappend shifts {*}$found
    }
    return $shifts
}

proc hold::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set shifts [run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]
    lassign [figures $shifts] figures worst
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [worst_words $worst]
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {hold::main} message]} {
        puts stderr "hold: $message"
        exit 1
    }
}
