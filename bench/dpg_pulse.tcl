#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# dpg_pulse.tcl : PULS peak, width and rest level per CLK edge
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tech files.tcl]

namespace eval dpg_pulse {
    variable file   dpg_pulse.txt
    variable clock  v(clk)
    variable nodes  {v(puls) v(f1) v(f2) v(f3) v(f4)}
    variable far    v(f4)
    variable edges  4

    # A node that rests at or above this share of vdd before an edge
    # scores a peak of 0, so PULS stuck high never reads as a pulse.
    variable rest_limit 0.1
}

# ------------------------------------------------------------------
# waveform file
# ------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames: a
# header of column names, then one row of numbers per time point.
# Returns a dict of column name to list of values.
proc dpg_pulse::read_waveform {path} {
    set text [files::read_text $path waveform]

    set names {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            if {[string is double -strict [lindex $fields 0]]} {
                error "$path:$number: no column names before the first row"
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: garbled line, [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || !($field > -Inf && $field < Inf)} {
                error "$path:$number: garbled line, '$field' is not a finite number"
            }
        }
        lappend rows $fields
    }
    if {[llength $names] == 0} {
        error "$path is empty"
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] time points"
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is '[lindex $names 0]', not time"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: a column name is repeated"
    }

    set waveform [dict create]
    foreach name $names {
        dict set waveform $name {}
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] < $previous} {
            error "$path: time goes back at [lindex $row 0]"
        }
        set previous [lindex $row 0]
        foreach name $names value $row {
            dict lappend waveform $name $value
        }
    }
    return $waveform
}

proc dpg_pulse::column {waveform name path} {
    if {![dict exists $waveform $name]} {
        error "$path has no column $name"
    }
    return [dict get $waveform $name]
}

# ------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------

# time at which the line from sample index-1 to index meets level
proc dpg_pulse::cross_time {times values index level} {
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
}

# Every crossing of level as {time rise|fall index}, index being the
# first sample past it.
proc dpg_pulse::crossings {times values level} {
    set found {}
    set above [expr {[lindex $values 0] >= $level}]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set now [expr {[lindex $values $index] >= $level}]
        if {$now != $above} {
            set direction [expr {$now ? "rise" : "fall"}]
            lappend found [list [cross_time $times $values $index $level] $direction $index]
            set above $now
        }
    }
    return $found
}

# ------------------------------------------------------------------
# one pulse
# ------------------------------------------------------------------

# Rest, peak and 50 % width of a node between sample first (the first
# past a CLK edge) and sample last. A pulse that is still high at the
# window's end is counted up to that end, and a node that never rises
# through 50 % has a width of 0.
proc dpg_pulse::pulse {times values first last vdd} {
    set rest [lindex $values [expr {$first - 1}]]
    set peak [tcl::mathfunc::max {*}[lrange $values $first $last]]

    set half [expr {$vdd / 2.0}]
    set start ""
    set end ""
    foreach crossing [crossings [lrange $times $first-1 $last] [lrange $values $first-1 $last] $half] {
        lassign $crossing time direction
        if {$start eq "" && $direction eq "rise"} {
            set start $time
        } elseif {$start ne "" && $direction eq "fall"} {
            set end $time
            break
        }
    }
    if {$start eq ""} {
        set width 0.0
    } elseif {$end eq ""} {
        set width [expr {[lindex $times $last] - $start}]
    } else {
        set width [expr {$end - $start}]
    }
    return [dict create rest $rest peak $peak width $width]
}

proc dpg_pulse::peak_pct {pulse vdd} {
    variable rest_limit
    set rest [dict get $pulse rest]
    if {$rest >= $rest_limit * $vdd} {
        return 0.0
    }
    return [expr {100.0 * ([dict get $pulse peak] - $rest) / $vdd}]
}

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

# Measures every PULS node after every CLK edge of a waveform file.
# Returns a dict of the figures and a list of pulses, each a dict with
# edge (counted from 1), direction, node, rest, peak, peak_pct and
# width.
proc dpg_pulse::measure {path vdd {count ""}} {
    variable clock
    variable nodes
    variable far
    variable edges
    if {$count eq ""} {
        set count $edges
    }
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < Inf)} {
        error "vdd '$vdd' is not a positive number"
    }

    set waveform [read_waveform $path]
    set times [column $waveform time $path]
    set found [crossings $times [column $waveform $clock $path] [expr {$vdd / 2.0}]]
    if {[llength $found] != $count} {
        error "$path: [llength $found] CLK edges at 50 % of vdd, not $count"
    }
    foreach node $nodes {
        column $waveform $node $path
    }

    set pulses {}
    set peak_min Inf
    set rest_max -Inf
    set narrowest [dict create rise Inf fall Inf]
    set last_sample [expr {[llength $times] - 1}]
    set number 0
    foreach edge $found next [lrange $found 1 end] {
        lassign $edge - direction first
        incr number
        set last [expr {$next eq "" ? $last_sample : [lindex $next 2] - 1}]
        foreach node $nodes {
            set pulse [pulse $times [dict get $waveform $node] $first $last $vdd]
            set percent [peak_pct $pulse $vdd]
            set peak_min [expr {min($peak_min, $percent)}]
            set rest_max [expr {max($rest_max, 100.0 * [dict get $pulse rest] / $vdd)}]
            if {$node eq $far} {
                dict set narrowest $direction [expr {min([dict get $narrowest $direction], [dict get $pulse width])}]
            }
            lappend pulses [dict merge [dict create edge $number direction $direction node $node peak_pct $percent] $pulse]
        }
    }
    foreach direction {rise fall} {
        if {[dict get $narrowest $direction] == Inf} {
            error "$path: no $direction CLK edge"
        }
    }

    # The rest level is rounded before it is formatted, so a node that
    # rests a few uV below ground prints as 0.000 and not as -0.000.
    set figures [dict create \
        peak_min_pct  [format %.2f $peak_min] \
        width_rise_ps [format %.1f [expr {[dict get $narrowest rise] * 1e12}]] \
        width_fall_ps [format %.1f [expr {[dict get $narrowest fall] * 1e12}]] \
        rest_max_pct  [format %.3f [expr {round($rest_max * 1000) / 1000.0}]]]
    return [dict create figures $figures pulses $pulses]
}

# ------------------------------------------------------------------
# post script
# ------------------------------------------------------------------

proc dpg_pulse::main {} {
    global env
    variable file
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set result [measure [file join $env(SIGNOFF_DIR) $file] $env(SIGNOFF_VDD)]
    dict for {name value} [dict get $result figures] {
        puts "$name = $value"
    }
}

if {[info script] eq $argv0} {
    if {[catch {dpg_pulse::main} message]} {
        puts stderr "dpg_pulse: $message"
        exit 1
    }
}
