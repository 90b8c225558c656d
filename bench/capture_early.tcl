#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# capture_early.tcl : one group capturing D set long before each edge
# ------------------------------------------------------------------

set early_here [file dirname [file normalize [info script]]]
source [file join $early_here capture.tcl]

namespace eval early {
    variable file early.txt

    # the group as the test block connects it; {i} is the bit number
    variable cells {
        ag_clkbuf_4 {A CLK     X CLKB    VDD VDD  VSS VSS}
        ag_dpg      {CLK CLKB  PULS PULS VDD VDD  VSS VSS}
        ag_inv_1    {A A{i}    Y D{i}    VDD VDD  VSS VSS}
        ag_ndetsaff {D D{i}    PULS F{i} Q Q{i}   VDD VDD  VSS VSS}
    }
    variable bits 4

    # D captured on each CLK edge by bits 1 and 3, rising edges odd.
    # Bits 2 and 4 take the complement. Edge 1 writes the start state,
    # and every later edge meets one of the four cases, each case after
    # both CLK edges.
    variable pattern {1 0 0 1 1 1 0 0 1 1 0 1}

    # Q loads, F
    variable loads       {30e-15 1e-15 1e-15 30e-15}
    variable buffer_load 5e-15

    # stimulus, s; the edges are those of bench/capture.tcl
    variable clock_ramp  [expr {60e-12 / 0.6}]
    variable lead        1.5e-9

    # Q is read this long before the next CLK edge
    variable sample_before 50e-12
    variable level         0.1

}

# ------------------------------------------------------------------
# pattern
# ------------------------------------------------------------------

# value that a bit captures on an edge, both counted from 1
proc early::value {bit edge {pattern ""}} {
    if {$pattern eq ""} {
        set pattern $::early::pattern
    }
    return [capture::value $bit $edge $pattern]
}

# Cases each bit meets after edge 1, as a sorted list of
# {direction before after}. All eight must be there.
proc early::coverage {bit {pattern ""}} {
    if {$pattern eq ""} {
        set pattern $::early::pattern
    }
    set found {}
    for {set edge 2} {$edge <= [llength $pattern]} {incr edge} {
        lappend found [list [capture::direction $edge] [value $bit [expr {$edge - 1}] $pattern] [value $bit $edge $pattern]]
    }
    return [lsort -unique $found]
}

proc early::check_pattern {bits {pattern ""}} {
    set wanted {}
    foreach direction {fall rise} {
        foreach before {0 1} {
            foreach after {0 1} {
                lappend wanted [list $direction $before $after]
            }
        }
    }
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set found [coverage $bit $pattern]
        foreach case $wanted {
            if {$case ni $found} {
                lassign $case direction before after
                set edge [dict get {rise rising fall falling} $direction]
                error "bit $bit never goes from $before to $after on a $edge CLK edge"
            }
        }
    }
}

# Inverter input steps of one bit, {start steps}: D at the first value
# from the start, and each change 1.5 ns before its edge
proc early::source {bit edges {pattern ""}} {
    variable lead
    set start [expr {1 - [value $bit 1 $pattern]}]
    set level $start
    set steps {}
    for {set edge 2} {$edge <= $edges} {incr edge} {
        set input [expr {1 - [value $bit $edge $pattern]}]
        if {$input != $level} {
            lappend steps [list [expr {[capture::edge_time $edge] - $lead}] $input]
            set level $input
        }
    }
    if {[capture::edge_time 1] < $capture::source_ramp} {
        error "the first CLK edge comes before a source ramp has passed"
    }
    return [list $start $steps]
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

proc early::deck {header netlist ports vdd edges {pattern ""}} {
    variable cells
    variable bits
    variable loads
    variable buffer_load
    variable clock_ramp
    variable file

    set clock {}
    for {set edge 1} {$edge <= $edges} {incr edge} {
        lappend clock [list [capture::edge_time $edge] [expr {$edge % 2 ? $vdd : 0}]]
    }
    set stop [stop_time $edges]

    set lines [list "* ag_ndetsaff early-D capture run, written by bench/capture_early.tcl" \
        ".include $header" ".include $netlist" ""]
    lappend lines "vdd VDD 0 $vdd" "vss VSS 0 0" "vclk CLK 0 [capture::pwl 0 $clock $clock_ramp]" ""
    lappend lines [capture::instance xbuf ag_clkbuf_4 [dict get $ports ag_clkbuf_4] [dict get $cells ag_clkbuf_4]]
    lappend lines "cbuf CLKB 0 [format %.5g $buffer_load]"
    lappend lines [capture::instance xdpg ag_dpg [dict get $ports ag_dpg] [dict get $cells ag_dpg]]
    lappend lines {*}[capture::fixture_lines $bits] ""

    set vectors {v(clk)}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lassign [source $bit $edges $pattern] start steps
        set volts [lmap item $steps {list [lindex $item 0] [expr {[lindex $item 1] ? $vdd : 0}]}]
        lappend lines "va$bit A$bit 0 [capture::pwl [expr {$start ? $vdd : 0}] $volts $capture::source_ramp]"
        foreach {name cell} {xinv ag_inv_1 xbit ag_ndetsaff} {
            set map [string map [list {{i}} $bit] [dict get $cells $cell]]
            lappend lines [capture::instance $name$bit $cell [dict get $ports $cell] $map]
        }
        lappend lines "cq$bit Q$bit 0 [format %.5g [lindex $loads $bit-1]]"

        # Without a guess the operating point of four latches needs
        # source stepping. The guess is the opposite of the first value,
        # and edge 1 is judged by its level alone.
        set low [expr {$start ? 0 : $vdd}]
        set high [expr {$start ? $vdd : 0}]
        lappend lines ".nodeset v(Q$bit)=$high v(xbit$bit.QI)=$high v(xbit$bit.QB)=$low" ""
        lappend vectors v(f$bit) v(d$bit) v(q$bit)
    }

    lappend lines {*}[capture::control_lines $stop $file $vectors]
    return [join $lines \n]\n
}

# half a period past the last edge, where the last sample is read
proc early::stop_time {edges} {
    return [expr {[capture::edge_time $edges] + $capture::half_period}]
}

proc early::read_run {path edges} {
    variable bits
    set columns {time v(clk)}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend columns v(f$bit) v(d$bit) v(q$bit)
    }
    return [capture::read_columns $path $columns [stop_time $edges]]
}

# ------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------

proc early::sample_time {edge_time} {
    variable sample_before
    return [expr {$edge_time + $capture::half_period - $sample_before}]
}

# One verdict dict for each bit and edge. Q is read 50 ps before the
# next CLK edge. A capture that switches Q also gets its delay from
# the PULS rise at the flop to the last 50 % crossing of Q, unless Q
# was already there because the edge before missed.
proc early::verdicts {waveform vdd clock pulses {pattern ""}} {
    variable bits
    variable level
    set times [capture::column $waveform time]
    set list {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set q_values [capture::column $waveform v(q$bit)]
        set edge 0
        foreach time $clock {
            incr edge
            set value [value $bit $edge $pattern]
            set sample [sample_time $time]
            set q [capture::value_at $times $q_values $sample]
            set rail [expr {$value ? double($vdd) : 0.0}]
            set captured [expr {abs($q - $rail) <= $level * $vdd}]

            set before ""
            set delay ""
            if {$edge > 1} {
                set before [value $bit [expr {$edge - 1}] $pattern]
                if {$before != $value && $captured} {
                    set rise [dict get $pulses $bit $edge rise]
                    set crossing [capture::last_crossing $times $q_values $vdd $value $rise $sample]
                    if {$crossing ne ""} {
                        set delay [expr {$crossing - $rise}]
                    }
                }
            }
            lappend list [dict create bit $bit edge $edge before $before value $value q $q \
                captured $captured delay $delay]
        }
    }
    return $list
}

proc early::report {verdicts} {
    set lines {}
    set missed 0
    set slowest ""
    foreach verdict $verdicts {
        dict with verdict {}
        if {!$captured} {
            incr missed
            set from [expr {$before eq "" ? "the start" : $before}]
            lappend lines [format "missed: bit %d on edge %d (CLK %s), %s to %d, Q at %s V" \
                $bit $edge [capture::direction $edge] $from $value [capture::volts $q]]
        }
        if {$delay ne "" && ($slowest eq "" || $delay > $slowest)} {
            set slowest $delay
        }
    }
    if {$slowest eq ""} {
        error "no capture switched Q, so the run gives no delay"
    }
    lappend lines "missed = $missed" [format "delay_max_ps = %.2f" [expr {$slowest * 1e12}]]
    return [join $lines \n]
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

proc early::main {arguments} {
    global env
    variable cells
    variable bits
    variable pattern
    variable file

    if {[llength $arguments] != 0} {
        error "usage: capture_early.tcl"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < Inf)} {
        error "SIGNOFF_VDD '$vdd' is not a positive number"
    }
    check_pattern $bits

    set edges [llength $pattern]
    set ports [capture::netlist_ports $env(SIGNOFF_NETLIST) [dict keys $cells]]
    set folder [file join $env(SIGNOFF_DIR) early]
    set deck [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $ports $vdd $edges]

    file delete -force $folder
    file mkdir $folder
    pool::run [list [list early $folder [spice::prepare $folder $deck]]] 1
    spice::results [spice::log $folder]
    set waveform [read_run [file join $folder $file] $edges]

    set clock [capture::clock_edges $waveform $vdd $edges]
    set pulses [capture::pulses $waveform $vdd $clock]
    puts [report [verdicts $waveform $vdd $clock $pulses]]
}

if {[info script] eq $argv0} {
    if {[catch {early::main $argv} message]} {
        puts stderr "capture_early: $message"
        exit 1
    }
}
