#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# capture.tcl : one group capturing a D pattern on both edges
# ------------------------------------------------------------------

set capture_here [file dirname [file normalize [info script]]]
source [file join $capture_here .. tech files.tcl]
source [file join $capture_here .. char spice.tcl]
source [file join $capture_here .. char pool.tcl]
source [file join $capture_here .. char liberty.tcl]
source [file join $capture_here dpg_pulse.tcl]

namespace eval capture {
    variable root    [file normalize [file join $::capture_here ..]]
    variable fixture [file join $root bench dpg_pulse.sp]
    variable file    capture.txt

    # cells and the ports each instance gets; {i} is the bit number
    variable cells {
        ag_dpg      {CLK CLK   PULS PULS   VDD VDD  VSS VSS}
        ag_inv_1    {A A{i}    Y D{i}      VDD VDD  VSS VSS}
        ag_ndetsaff {D D{i}    PULS F{i}   Q Q{i}   VDD VDD  VSS VSS}
    }
    variable bits 4

    # D captured on each CLK edge, rising edges first. Every bit takes
    # 0 and 1 on a rising and on a falling edge, each after the
    # opposite value, and bits 2 and 4 take the complement.
    variable pattern {0 1 0 0 1 0 1 1}

    # Short runs. A normal capture of the opposite value comes before
    # every case, so each case starts from Q at the other rail whether
    # or not the case before it held.
    variable short_pattern {0 0 1 0 1 0 0 1}
    variable short_roles   {case normal case normal normal case normal case}
    variable short_share   0.3

    # stimulus, s
    variable first_edge  1e-9
    variable half_period 3e-9
    variable clock_ramp  [expr {100e-12 / 0.6}]
    variable source_ramp [expr {50e-12 / 0.6}]
    variable margin      20e-12

    # D switching while PULS is high moves the PULS fall by several ps,
    # so a capture run is scheduled again from the PULS falls of the run
    # before until D lies within the tolerance of its schedule.
    variable tolerance   2e-12
    variable runs        3

    # transient, s
    variable step     1e-12
    variable max_step 5e-12

    # Q must lie within this share of vdd from its rail
    variable level 0.1

    # PULS to Q of a switching capture against its early-D delay
    variable delay_ratio 1.05
    variable delay_slack 2e-12
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

# Port list of every named cell in a SPICE netlist, as a dict, with
# port names in upper case as SPICE ignores case. A cell that the
# netlist does not define is an error.
proc capture::netlist_ports {path names} {
    set text [files::read_text $path netlist]
    set text [regsub -all {\n\+} $text " "]

    set ports [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] ne ".subckt"} {
            continue
        }
        set cell [lindex $fields 1]
        set list {}
        foreach field [lrange $fields 2 end] {
            if {[string first = $field] >= 0 || [string tolower $field] eq "params:"} {
                break
            }
            lappend list $field
        }
        dict set ports [string tolower $cell] [string toupper $list]
    }

    set found [dict create]
    foreach name $names {
        if {![dict exists $ports [string tolower $name]]} {
            error "no .subckt $name in $path"
        }
        dict set found $name [dict get $ports [string tolower $name]]
    }
    return $found
}

# Instance line of a cell, its nets taken port by port from the map,
# so the netlist's port order never matters.
proc capture::instance {name cell ports map} {
    set nets {}
    foreach port $ports {
        if {![dict exists $map $port]} {
            error "$cell has a port $port that the bench does not drive"
        }
        lappend nets [dict get $map $port]
    }
    foreach port [dict keys $map] {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }
    return "$name [join $nets] $cell"
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

# A unit attribute in SI units per Liberty unit, as 1e-9 for 1ns
proc capture::unit_scale {body name symbol} {
    set value [liberty::attribute $body $name]
    set text [string tolower [join $value ""]]
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp "^(\\d+(?:\\.\\d*)?)(\[fpnum\])$symbol\$" $text -> count prefix]} {
        error "liberty: $name '$value' is not a unit this bench reads"
    }
    return [expr {$count * [dict get $prefixes $prefix]}]
}

proc capture::find_cell {library name path} {
    foreach cell [liberty::groups [lindex $library 3] cell] {
        if {[lindex $cell 2] eq $name} {
            return $cell
        }
    }
    error "liberty: no cell $name in $path"
}

proc capture::find_pin {cell name path} {
    foreach pin [liberty::groups [lindex $cell 3] pin] {
        if {[lindex $pin 2] eq $name} {
            return $pin
        }
    }
    error "liberty: no pin $name of [lindex $cell 2] in $path"
}

# variable names of a lu_table_template, in index order
proc capture::template_variables {library name path} {
    foreach template [liberty::groups [lindex $library 3] lu_table_template] {
        if {[lindex $template 2] eq $name} {
            set body [lindex $template 3]
            return [list [liberty::attribute $body variable_1] [liberty::attribute $body variable_2 ""]]
        }
    }
    error "liberty: no lu_table_template $name in $path"
}

# Constraint tables of pin D against PULS, for setup_falling and
# hold_falling, with rise and fall tables each. Every table is turned
# so that index_1 is the PULS slew and index_2 the D slew, in seconds,
# and its values are in seconds.
proc capture::constraints {library cell_name path} {
    set seconds [unit_scale [lindex $library 3] time_unit s]
    set cell [find_cell $library $cell_name $path]
    set pin [find_pin $cell D $path]

    set found [dict create]
    foreach timing [liberty::groups [lindex $pin 3] timing] {
        set body [lindex $timing 3]
        set type [liberty::attribute $body timing_type ""]
        if {$type ni {setup_falling hold_falling} || [liberty::attribute $body related_pin ""] ne "PULS"} {
            continue
        }
        set kind [lindex [split $type _] 0]
        if {[dict exists $found $kind]} {
            error "liberty: two $type groups of D against PULS in $cell_name, $path"
        }
        foreach direction {rise fall} {
            set groups [liberty::groups $body ${direction}_constraint]
            if {[llength $groups] != 1} {
                error "liberty: $type of D in $cell_name has [llength $groups] ${direction}_constraint tables, $path"
            }
            set group [lindex $groups 0]
            set table [liberty::table $group]
            set variables [template_variables $library [lindex $group 2 0] $path]
            switch -- $variables {
                {related_pin_transition constrained_pin_transition} {}
                {constrained_pin_transition related_pin_transition} {
                    set table [transpose $table]
                }
                default {
                    error "liberty: template [lindex $group 2 0] has variables '$variables', not the PULS and D transitions"
                }
            }
            dict set found $kind $direction [scale_table $table $seconds]
        }
    }
    foreach type {setup_falling hold_falling} {
        if {![dict exists $found [lindex [split $type _] 0]]} {
            error "liberty: no $type of D against PULS in $cell_name, $path"
        }
    }
    return $found
}

proc capture::transpose {table} {
    set values {}
    set rows [dict get $table values]
    for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
        lappend values [lmap row $rows {lindex $row $column}]
    }
    return [dict create index_1 [dict get $table index_2] index_2 [dict get $table index_1] values $values]
}

proc capture::scale_table {table factor} {
    foreach key {index_1 index_2} {
        dict set table $key [lmap value [dict get $table $key] {expr {$value * $factor}}]
    }
    dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value * $factor}}}]
    return $table
}

# Largest output load of any table of pin Q, in farads
proc capture::largest_load {library cell_name path} {
    set farads [unit_scale [lindex $library 3] capacitive_load_unit f]
    set cell [find_cell $library $cell_name $path]
    set pin [find_pin $cell Q $path]

    set largest ""
    foreach timing [liberty::groups [lindex $pin 3] timing] {
        foreach group [lindex $timing 3] {
            if {[lindex $group 0] ne "group"} {
                continue
            }
            set variables [template_variables $library [lindex $group 2 0] $path]
            set axis [lsearch -exact $variables total_output_net_capacitance]
            if {$axis < 0} {
                continue
            }
            set index [dict get [liberty::table $group] index_[expr {$axis + 1}]]
            foreach load $index {
                if {$largest eq "" || $load > $largest} {
                    set largest $load
                }
            }
        }
    }
    if {$largest eq ""} {
        error "liberty: pin Q of $cell_name has no table over output load, $path"
    }
    return [expr {$largest * $farads}]
}

# Bilinear value of a table at (x, y). Past the grid the edge cells
# are extended linearly, as timing analysis does.
proc capture::interpolate {table x y} {
    lassign [segment [dict get $table index_1] $x] row x0 x1
    lassign [segment [dict get $table index_2] $y] column y0 y1
    set values [dict get $table values]
    set v00 [lindex $values $row $column]
    set v01 [lindex $values $row $column+1]
    set v10 [lindex $values $row+1 $column]
    set v11 [lindex $values $row+1 $column+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set w [expr {($y - $y0) / double($y1 - $y0)}]
    return [expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}]
}

# the index segment that holds value, or the end segment past it
proc capture::segment {index value} {
    set last [expr {[llength $index] - 2}]
    for {set position 0} {$position < $last} {incr position} {
        if {$value < [lindex $index $position+1]} {
            break
        }
    }
    return [list $position [lindex $index $position] [lindex $index $position+1]]
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

# Wire RC lines of the pulse bench, so both benches load PULS alike
proc capture::fixture_lines {bits} {
    variable fixture
    set lines {}
    foreach line [split [files::read_text $fixture fixture] \n] {
        if {[regexp -nocase {^[rc]\S*\s} $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        if {![regexp -nocase "\\sF${bit}\\M" $text]} {
            error "fixture $fixture has no flop pin F$bit"
        }
    }
    return $lines
}

proc capture::edge_time {edge} {
    variable first_edge
    variable half_period
    return [expr {$first_edge + ($edge - 1) * $half_period}]
}

proc capture::stop_time {edges} {
    variable clock_ramp
    return [expr {[edge_time [expr {$edges + 1}]] + $clock_ramp}]
}

# Value bit i captures on edge k, both counted from 1, in the main
# pattern or the one given
proc capture::value {bit edge {pattern ""}} {
    if {$pattern eq ""} {
        set pattern $::capture::pattern
    }
    set value [lindex $pattern $edge-1]
    if {$value ni {0 1}} {
        error "pattern '$pattern' has no value 0 or 1 for edge $edge"
    }
    return [expr {$bit % 2 ? $value : 1 - $value}]
}

# Q before an edge: the value of the edge before, or before the first
# edge the opposite of its value, as the nodeset sets it
proc capture::previous {bit edge {pattern ""}} {
    if {$edge == 1} {
        return [expr {1 - [value $bit 1 $pattern]}]
    }
    return [value $bit [expr {$edge - 1}] $pattern]
}

# PWL text of a source from its level at 0 and a list of {time level}
# steps, each ramp centred on its time.
proc capture::pwl {start steps ramp} {
    set points [list 0 $start]
    set level $start
    foreach step $steps {
        lassign $step time next
        lappend points [format %.8g [expr {$time - $ramp / 2}]] $level
        lappend points [format %.8g [expr {$time + $ramp / 2}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# Deck text. Each bit's source steps are {time level} at the inverter
# input, and loads are in farads.
proc capture::deck {header netlist ports vdd sources load edges} {
    variable cells
    variable bits
    variable clock_ramp
    variable source_ramp
    variable file

    set clock {}
    for {set edge 1} {$edge <= $edges} {incr edge} {
        lappend clock [list [expr {[edge_time $edge] + $clock_ramp / 2}] [expr {$edge % 2 ? $vdd : 0}]]
    }

    set lines [list "* ag_ndetsaff capture run, written by bench/capture.tcl" \
        ".include $header" ".include $netlist" ""]
    lappend lines "vdd VDD 0 $vdd" "vss VSS 0 0" "vclk CLK 0 [pwl 0 $clock $clock_ramp]" ""
    lappend lines [instance xdpg ag_dpg [dict get $ports ag_dpg] [dict get $cells ag_dpg]]
    lappend lines {*}[fixture_lines $bits] ""

    set vectors {v(clk)}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lassign [dict get $sources $bit] start steps
        set volts [lmap item $steps {list [lindex $item 0] [expr {[lindex $item 1] ? $vdd : 0}]}]
        lappend lines "va$bit A$bit 0 [pwl [expr {$start ? $vdd : 0}] $volts $source_ramp]"
        foreach {name cell} {xinv ag_inv_1 xbit ag_ndetsaff} {
            set map [string map [list {{i}} $bit] [dict get $cells $cell]]
            lappend lines [instance $name$bit $cell [dict get $ports $cell] $map]
        }
        lappend lines "cq$bit Q$bit 0 [format %.5g $load]"

        # Q starts opposite to the first value. The latch nodes behind
        # the output stage are set too, because without them the .op can
        # settle on the latch's metastable point.
        set low [expr {$start ? 0 : $vdd}]
        set high [expr {$start ? $vdd : 0}]
        lappend lines ".nodeset v(Q$bit)=$low v(xbit$bit.QI)=$low v(xbit$bit.QB)=$high" ""
        lappend vectors v(f$bit) v(a$bit) v(d$bit) v(q$bit)
    }

    lappend lines {*}[control_lines [stop_time $edges] $file $vectors]
    return [join $lines \n]\n
}

# Transient to the stop time, its waveform written to a file
proc capture::control_lines {stop file vectors} {
    variable step
    variable max_step
    return [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "tran $step [format %.5g $stop] 0 $max_step" "wrdata $file [join $vectors]" \
        "echo \"result run finished=1\"" ".endc" ".end"]
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

# Runs decks at once, each {folder deck edges} in its own folder, and
# returns their waveforms as a dict by folder
proc capture::simulate {runs} {
    set jobs {}
    foreach run $runs {
        lassign $run folder deck
        file delete -force $folder
        file mkdir $folder
        lappend jobs [list [file tail $folder] $folder [spice::prepare $folder $deck]]
    }
    pool::run $jobs

    set waveforms [dict create]
    foreach run $runs {
        lassign $run folder deck edges
        dict set waveforms $folder [collect $folder $edges]
    }
    return $waveforms
}

# A run that logs an error, never reaches its last line or stops short
# of the stop time fails.
proc capture::collect {folder edges} {
    variable file
    spice::results [spice::log $folder]
    return [read_run [file join $folder $file] $edges]
}

proc capture::read_run {path edges} {
    variable bits
    set columns {time v(clk)}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend columns v(f$bit) v(a$bit) v(d$bit) v(q$bit)
    }
    return [read_columns $path $columns [stop_time $edges]]
}

# A waveform that lacks a column or stops short of the stop time fails.
proc capture::read_columns {path columns stop} {
    set waveform [dpg_pulse::read_waveform $path]
    foreach column $columns {
        dpg_pulse::column $waveform $column $path
    }
    set end [lindex [dict get $waveform time] end]
    if {$end < $stop * (1 - 1e-6)} {
        error "$path ends at [format %.4g $end] s, before the stop time [format %.4g $stop] s"
    }
    return $waveform
}

# ------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------

# Every full transition of a node as a dict of time (50 %), direction,
# slew (20 to 80 %) and start (20 % of a rise, 80 % of a fall). A node
# that crosses 50 % without reaching 20 or 80 % on either side fails.
proc capture::transitions {times values vdd name} {
    foreach share {0.2 0.5 0.8} {
        set found($share) [dpg_pulse::crossings $times $values [expr {$share * $vdd}]]
    }
    set list {}
    foreach crossing $found(0.5) {
        lassign $crossing time direction
        lassign [expr {$direction eq "rise" ? {0.2 0.8} : {0.8 0.2}}] before after
        set start ""
        foreach other $found($before) {
            if {[lindex $other 0] > $time} {
                break
            }
            if {[lindex $other 1] eq $direction} {
                set start [lindex $other 0]
            }
        }
        set end ""
        foreach other $found($after) {
            if {[lindex $other 0] >= $time && [lindex $other 1] eq $direction} {
                set end [lindex $other 0]
                break
            }
        }
        if {$start eq "" || $end eq ""} {
            error "$name crosses 50 % ($direction) at [format %.4g $time] s without a full swing"
        }
        lappend list [dict create time $time direction $direction slew [expr {$end - $start}] start $start]
    }
    return $list
}

proc capture::value_at {times values time} {
    set high [sample_after $times $time]
    set low [expr {$high - 1}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Index of the first sample past time, or of the last sample at the
# end of the run. A time outside the run fails.
proc capture::sample_after {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "no sample at [format %.4g $time] s"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# CLK edges (50 %) of a run, which must alternate from a rise
proc capture::clock_edges {waveform vdd edges} {
    set found [transitions [dict get $waveform time] [dict get $waveform v(clk)] $vdd CLK]
    if {[llength $found] != $edges} {
        error "CLK has [llength $found] edges, not $edges"
    }
    set times {}
    foreach transition $found expected [lrepeat [expr {($edges + 1) / 2}] rise fall] {
        if {[dict get $transition direction] ne $expected} {
            error "CLK edge [expr {[llength $times] + 1}] is a [dict get $transition direction], not a $expected"
        }
        lappend times [dict get $transition time]
    }
    return $times
}

proc capture::column {waveform name} {
    if {![dict exists $waveform $name]} {
        error "waveform has no column $name"
    }
    return [dict get $waveform $name]
}

# PULS at each flop after each CLK edge, from the first full pulse
# before the next edge, as a dict by bit then edge: time and slew of
# its fall, and its 50 % (rise) and 20 % (start) rise times.
proc capture::pulses {waveform vdd clock} {
    variable bits
    variable half_period
    set times [column $waveform time]
    set found [dict create]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set list [transitions $times [column $waveform v(f$bit)] $vdd "PULS at flop $bit"]
        set edge 0
        foreach start $clock {
            incr edge
            set end [expr {$start + $half_period}]
            set rise ""
            set fall ""
            foreach transition $list {
                set time [dict get $transition time]
                if {$time < $start || $time >= $end} {
                    continue
                }
                if {[dict get $transition direction] eq "rise"} {
                    if {$rise eq ""} {
                        set rise $transition
                    }
                } elseif {$rise ne ""} {
                    set fall $transition
                    break
                }
            }
            if {$fall eq ""} {
                error "PULS at flop $bit makes no full pulse after CLK edge $edge"
            }
            dict set found $bit $edge [dict create time [dict get $fall time] slew [dict get $fall slew] \
                rise [dict get $rise time] start [dict get $rise start]]
        }
    }
    return $found
}

# Per bit and D direction: the inverter delay from its ideal input to
# the D pin and the slew at the D pin, each the mean over the run's
# transitions, as a dict by bit then rise or fall.
proc capture::drivers {waveform vdd} {
    variable bits
    set times [dict get $waveform time]
    set found [dict create]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set inputs [transitions $times [dict get $waveform v(a$bit)] $vdd "A$bit"]
        set outputs [transitions $times [dict get $waveform v(d$bit)] $vdd "D$bit"]
        if {[llength $inputs] != [llength $outputs]} {
            error "D$bit makes [llength $outputs] transitions for [llength $inputs] at its inverter input"
        }
        foreach direction {rise fall} {
            set delays($direction) {}
            set slews($direction) {}
        }
        foreach input $inputs output $outputs {
            set direction [dict get $output direction]
            if {[dict get $input direction] eq $direction} {
                error "D$bit follows its inverter input at [format %.4g [dict get $output time]] s"
            }
            lappend delays($direction) [expr {[dict get $output time] - [dict get $input time]}]
            lappend slews($direction) [dict get $output slew]
        }
        foreach direction {rise fall} {
            if {[llength $delays($direction)] == 0} {
                error "D$bit never makes a $direction transition"
            }
            dict set found $bit $direction [dict create \
                delay [expr {[tcl::mathop::+ {*}$delays($direction)] / [llength $delays($direction)]}] \
                slew  [expr {[tcl::mathop::+ {*}$slews($direction)] / [llength $slews($direction)]}]]
        }
    }
    return $found
}

# ------------------------------------------------------------------
# D schedule
# ------------------------------------------------------------------

# D events at the pin for one bit as {start events}, each event a
# {time level} pair, from one {arrive leave} window for each edge.
# Where D already holds the value of the next window, it first goes
# back to the opposite value halfway through the gap, while PULS is
# low.
proc capture::pin_events {bit windows {pattern ""}} {
    variable source_ramp
    set start [expr {1 - [value $bit 1 $pattern]}]
    set level $start
    set events {}
    set previous 0.0
    set edge 0
    foreach window $windows {
        incr edge
        lassign $window arrive leave
        set value [value $bit $edge $pattern]
        if {$level == $value} {
            lappend events [list [expr {($previous + $arrive) / 2}] [expr {1 - $value}]]
        }
        lappend events [list $arrive $value] [list $leave [expr {1 - $value}]]
        set level [expr {1 - $value}]
        set previous $leave
    }

    # Each step must finish its source ramp before the next one starts.
    set last -Inf
    foreach event $events {
        set time [lindex $event 0]
        if {$time - $last < $source_ramp} {
            error "bit $bit: D events [format %.4g $last] s and [format %.4g $time] s are closer than the source ramp"
        }
        set last $time
    }
    if {[lindex $events 0 0] < $source_ramp} {
        error "bit $bit: first D event at [format %.4g [lindex $events 0 0]] s is too early"
    }
    return [list $start $events]
}

# Source steps that give the pin events, each inverted and moved
# earlier by the inverter delay of its D direction.
proc capture::source_steps {pin delays} {
    lassign $pin start events
    set steps {}
    foreach event $events {
        lassign $event time level
        set delay [dict get $delays [expr {$level ? "rise" : "fall"}]]
        lappend steps [list [expr {$time - $delay}] [expr {1 - $level}]]
    }
    return [list [expr {1 - $start}] $steps]
}

# First run: D set a quarter period before each edge and back half a
# period after it, far from every pulse, with no inverter delay taken
# off.
proc capture::probe_sources {edges {pattern ""}} {
    variable bits
    variable half_period
    set sources [dict create]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set windows {}
        for {set edge 1} {$edge <= $edges} {incr edge} {
            set time [edge_time $edge]
            lappend windows [list [expr {$time - $half_period / 4}] [expr {$time + $half_period / 2}]]
        }
        dict set sources $bit [source_steps [pin_events $bit $windows $pattern] {rise 0.0 fall 0.0}]
    }
    return $sources
}

# Setup and hold of every bit on every edge, looked up at the slews of
# the run before, and the D window they give. Each row holds the lead
# of D before the PULS fall and its return after it that the run
# aims at. Returns a list of dicts.
proc capture::schedule {tables clock pulses drivers edges {pattern ""}} {
    variable bits
    variable margin
    set rows {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        for {set edge 1} {$edge <= $edges} {incr edge} {
            set value [value $bit $edge $pattern]
            lassign [expr {$value ? {rise fall} : {fall rise}}] towards back
            set pulse [dict get $pulses $bit $edge]
            set fall [dict get $pulse time]
            set puls_slew [dict get $pulse slew]
            set d_slew [dict get $drivers $bit $towards slew]
            set setup [interpolate [dict get $tables setup $towards] $puls_slew $d_slew]
            set hold [interpolate [dict get $tables hold $back] $puls_slew [dict get $drivers $bit $back slew]]
            set row [dict create bit $bit edge $edge value $value clock [lindex $clock $edge-1] \
                fall $fall puls_slew $puls_slew d_slew $d_slew setup $setup hold $hold \
                window [expr {$setup + $hold}] role normal \
                lead_target [expr {$setup + $margin}] after_target $hold]
            lappend rows [place $row]
        }
    }
    return $rows
}

# D set and return times of a row from its targets
proc capture::place {row} {
    dict with row {}
    set set_time [expr {$fall - $lead_target}]
    set back_time [expr {$fall + $after_target}]
    if {$back_time <= $set_time} {
        error "bit $bit edge $edge: setup plus hold leaves no D window"
    }
    dict set row d_set $set_time
    dict set row d_back $back_time
    return $row
}

# Moves D of every case edge into its window by the short share of the
# window: set later than setup in a setup run, returned earlier than
# hold in a hold run. Other edges keep the normal schedule.
proc capture::shorten {rows roles kind} {
    variable short_share
    if {$kind ni {setup hold}} {
        error "no short run of kind '$kind'"
    }
    set result {}
    foreach row $rows {
        set role [lindex $roles [dict get $row edge]-1]
        if {$role eq "case"} {
            set cut [expr {$short_share * [dict get $row window]}]
            if {$kind eq "setup"} {
                dict set row lead_target [expr {[dict get $row setup] - $cut}]
            } else {
                dict set row after_target [expr {[dict get $row hold] - $cut}]
            }
            set row [place $row]
        } elseif {$role ne "normal"} {
            error "edge [dict get $row edge] has role '$role', not case or normal"
        }
        dict set row role $role
        lappend result $row
    }
    return $result
}

proc capture::capture_sources {rows drivers {pattern ""}} {
    variable bits
    set sources [dict create]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set windows {}
        foreach row $rows {
            if {[dict get $row bit] == $bit} {
                lappend windows [list [dict get $row d_set] [dict get $row d_back]]
            }
        }
        set delays [dict map {direction driver} [dict get $drivers $bit] {dict get $driver delay}]
        dict set sources $bit [source_steps [pin_events $bit $windows $pattern] $delays]
    }
    return $sources
}

# ------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------

# Capture points of a run, one {bit edge value time rise switches} for
# each bit and edge. Q is sampled half a period after the CLK edge,
# and the delay of a capture that switches Q runs from the PULS rise
# at the flop.
proc capture::samples {clock pulses {pattern ""}} {
    variable bits
    variable half_period
    set list {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set edge 0
        foreach time $clock {
            incr edge
            set value [value $bit $edge $pattern]
            lappend list [list $bit $edge $value [expr {$time + $half_period}] \
                [dict get $pulses $bit $edge rise] [expr {$value != [previous $bit $edge $pattern]}]]
        }
    }
    return $list
}

# Last 50 % crossing of a node towards value between two times, or an
# empty string where there is none
proc capture::last_crossing {times values vdd value from to} {
    set first [expr {[sample_after $times $from] - 1}]
    set last [sample_after $times $to]
    set direction [expr {$value ? "rise" : "fall"}]
    set found ""
    set crossings [dpg_pulse::crossings [lrange $times $first $last] [lrange $values $first $last] [expr {$vdd / 2.0}]]
    foreach crossing $crossings {
        lassign $crossing time towards
        if {$towards eq $direction && $time >= $from && $time <= $to} {
            set found $time
        }
    }
    return $found
}

# Verdict on one capture point as a dict. Q must lie within the level
# share of its rail at the sample time. Where the edge switches Q, the
# delay from the PULS rise to the last 50 % crossing of Q towards the
# value must not exceed the limit, and an empty limit leaves that rule
# out. The rule key names the rule that failed, or is empty.
proc capture::judge {waveform vdd sample limit} {
    variable level
    lassign $sample bit edge value time rise switches
    set switches [expr {$switches ne "" && $switches}]
    set times [column $waveform time]
    set q_values [column $waveform v(q$bit)]
    set q [value_at $times $q_values $time]

    set delay ""
    if {$switches} {
        set crossing [last_crossing $times $q_values $vdd $value $rise $time]
        if {$crossing ne ""} {
            set delay [expr {$crossing - $rise}]
        }
    }

    set rule ""
    set rail [expr {$value ? $vdd : 0.0}]
    if {abs($q - $rail) > $level * $vdd} {
        set rule level
    } elseif {$switches && $limit ne "" && ($delay eq "" || $delay > $limit)} {
        set rule time
    }
    return [dict create bit $bit edge $edge value $value q $q switches $switches \
        delay $delay limit $limit rule $rule]
}

# Verdicts of a run's capture points. The limit of a switching capture
# comes from the early-D delay of its probe, a dict by bit then edge.
proc capture::verdicts {waveform vdd samples early} {
    variable delay_ratio
    variable delay_slack
    set list {}
    foreach sample $samples {
        lassign $sample bit edge value time rise switches
        set limit ""
        if {$switches ne "" && $switches} {
            if {![dict exists $early $bit $edge]} {
                error "no early-D delay for bit $bit edge $edge"
            }
            set limit [expr {$delay_ratio * [dict get $early $bit $edge] + $delay_slack}]
        }
        lappend list [judge $waveform $vdd $sample $limit]
    }
    return $list
}

# Captures that failed, each {bit edge value q rule delay limit}
proc capture::misses {waveform vdd samples {early ""}} {
    set missed {}
    foreach verdict [verdicts $waveform $vdd $samples $early] {
        dict with verdict {}
        if {$rule ne ""} {
            lappend missed [list $bit $edge $value $q $rule $delay $limit]
        }
    }
    return $missed
}

# PULS to Q of every switching capture of a probe run, as a dict by
# bit then edge. A probe capture that fails is an error, because the
# limits of every later run rest on these delays.
proc capture::early_delays {waveform vdd samples} {
    set found [dict create]
    foreach sample $samples {
        set verdict [judge $waveform $vdd $sample ""]
        dict with verdict {}
        set where "probe: bit $bit on edge $edge (CLK [direction $edge])"
        if {$rule ne ""} {
            error "$where does not capture $value with D early, Q at [volts $q] V"
        }
        if {$switches} {
            if {$delay eq ""} {
                error "$where: Q makes no 50 % crossing towards $value with D early"
            }
            dict set found $bit $edge $delay
        }
    }
    return $found
}

# Every case must start from Q at the rail opposite to its value, or
# it cannot be judged. Q is read at the 20 % point of the PULS rise,
# before the flop can move it.
proc capture::check_starts {waveform vdd pulses roles {pattern ""}} {
    variable bits
    variable level
    set times [column $waveform time]
    set cases 0
    set off {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        set q_values [column $waveform v(q$bit)]
        set edge 0
        foreach role $roles {
            incr edge
            if {$role ne "case"} {
                continue
            }
            incr cases
            set value [value $bit $edge $pattern]
            set q [value_at $times $q_values [dict get $pulses $bit $edge start]]
            set rail [expr {$value ? 0.0 : $vdd}]
            if {abs($q - $rail) > $level * $vdd} {
                lappend off [format "bit %d on edge %d (CLK %s) at %s V for %d" $bit $edge [direction $edge] [volts $q] $value]
            }
        }
    }
    if {[llength $off] > 0} {
        error "Q is off the rail opposite to the case value as PULS rises in [llength $off] of $cases cases, first [lindex $off 0]"
    }
}

# Case rows of a short run, each with its verdict and the run kind
proc capture::cases {kind rows verdicts} {
    if {[llength $rows] != [llength $verdicts]} {
        error "[llength $rows] rows for [llength $verdicts] verdicts"
    }
    set list {}
    foreach row $rows verdict $verdicts {
        foreach key {bit edge} {
            if {[dict get $row $key] != [dict get $verdict $key]} {
                error "verdict of bit [dict get $verdict bit] edge [dict get $verdict edge] given for bit [dict get $row bit] edge [dict get $row edge]"
            }
        }
        if {[dict get $row role] eq "case"} {
            lappend list [dict merge $row $verdict [dict create kind $kind]]
        }
    }
    return $list
}

# D crossings and PULS falls of a capture run, as the lead of D before
# PULS falls and its return after it
proc capture::realised {waveform vdd rows pulses} {
    set times [dict get $waveform time]
    set result {}
    foreach row $rows {
        dict with row {}
        if {![info exists found($bit)]} {
            set found($bit) [transitions $times [dict get $waveform v(d$bit)] $vdd "D$bit"]
        }
        set crossings {}
        foreach target [list $d_set $d_back] {
            set nearest ""
            foreach transition $found($bit) {
                set time [dict get $transition time]
                if {$nearest eq "" || abs($time - $target) < abs($nearest - $target)} {
                    set nearest $time
                }
            }
            lappend crossings $nearest
        }
        set actual [dict get $pulses $bit $edge time]
        lappend result [dict merge $row [dict create \
            lead  [expr {$actual - [lindex $crossings 0]}] \
            after [expr {[lindex $crossings 1] - $actual}]]]
    }
    return $result
}

# Largest distance of a realised lead or return from the targets of
# its row, as {seconds bit edge}
proc capture::deviation {rows} {
    set worst {0.0 0 0}
    foreach row $rows {
        dict with row {}
        foreach distance [list [expr {abs($lead - $lead_target)}] [expr {abs($after - $after_target)}]] {
            if {$distance > [lindex $worst 0]} {
                set worst [list $distance $bit $edge]
            }
        }
    }
    return $worst
}

proc capture::direction {edge} {
    return [expr {$edge % 2 ? "rise" : "fall"}]
}

# volts to three places, never as -0.000
proc capture::volts {value} {
    set shown [format %.3f $value]
    if {$shown eq "-0.000"} {
        set shown 0.000
    }
    return $shown
}

proc capture::picoseconds {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

# Q level and, where a limit applies, PULS to Q against it
proc capture::describe {value q delay limit} {
    set text "Q at [volts $q] V for $value"
    if {$limit eq ""} {
        return $text
    }
    if {$delay eq ""} {
        append text ", no Q crossing towards $value"
    } else {
        append text ", PULS to Q [picoseconds $delay] ps"
    }
    return "$text against a limit of [picoseconds $limit] ps"
}

proc capture::report {rows missed cases} {
    set lines [list [format "%-4s %-5s %-3s %-5s %10s %10s %10s %9s %9s %9s %9s %9s %9s" \
        edge clk bit value d_set_ns d_back_ns puls_ns puls_ps d_ps setup_ps hold_ps lead_ps clk_su_ps]]
    foreach row $rows {
        dict with row {}
        lappend lines [format "%-4d %-5s %-3d %-5d %10.4f %10.4f %10.4f %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" \
            $edge [direction $edge] $bit $value [expr {$d_set * 1e9}] [expr {$d_back * 1e9}] [expr {$fall * 1e9}] \
            [expr {$puls_slew * 1e12}] [expr {$d_slew * 1e12}] [expr {$setup * 1e12}] [expr {$hold * 1e12}] \
            [expr {$lead * 1e12}] [expr {($setup - ($fall - $clock)) * 1e12}]]
    }

    foreach miss $missed {
        lassign $miss bit edge value q rule delay limit
        lappend lines [format "missed: bit %d on edge %d (CLK %s) by the %s rule, %s" \
            $bit $edge [direction $edge] $rule [describe $value $q $delay $limit]]
    }

    set held 0
    foreach case $cases {
        dict with case {}
        if {$kind eq "setup"} {
            set offset "lead [picoseconds $lead] ps against setup [picoseconds $setup] ps"
        } else {
            set offset "return [picoseconds $after] ps against hold [picoseconds $hold] ps"
        }
        if {$rule eq ""} {
            incr held
            set outcome held
        } else {
            set outcome "disturbed by the $rule rule"
        }
        lappend lines [format "short: %s run, bit %d on edge %d (CLK %s), D %d, %s, %s, %s" \
            $kind $bit $edge [direction $edge] $value $offset $outcome [describe $value $q $delay $limit]]
    }

    lappend lines "missed = [llength $missed]" "short_held = $held" "short_cases = [llength $cases]"
    return [join $lines \n]
}

# ------------------------------------------------------------------
# main
# ------------------------------------------------------------------

proc capture::liberty_path {corner_name} {
    variable root
    set corners [spice::corners]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in the locked limits"
    }
    return [file join $root build lib [spice::library_name [dict get $corners $corner_name]].lib]
}

# A Liberty given with --liberty replaces the corner's own, so the
# deck can run before the characteriser writes ag_ndetsaff.
proc capture::main {arguments} {
    global env
    variable cells
    variable pattern
    variable short_pattern
    variable short_roles
    variable tolerance
    variable runs

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < Inf)} {
        error "SIGNOFF_VDD '$vdd' is not a positive number"
    }
    switch -- [llength $arguments] {
        0 { set path [liberty_path $env(SIGNOFF_CORNER)] }
        2 {
            if {[lindex $arguments 0] ne "--liberty"} {
                error "unknown option [lindex $arguments 0]"
            }
            set path [lindex $arguments 1]
        }
        default { error "usage: capture.tcl ?--liberty FILE?" }
    }
    if {[llength $short_roles] != [llength $short_pattern]} {
        error "the short pattern has [llength $short_pattern] edges and [llength $short_roles] roles"
    }
    set folder  $env(SIGNOFF_DIR)
    set header  $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)

    # cells and their timing
    set ports [netlist_ports $netlist [dict keys $cells]]
    set library [liberty::read_library $path]
    set tables [constraints $library ag_ndetsaff $path]
    set load [largest_load $library ag_ndetsaff $path]
    puts [format "liberty %s, Q load %.1f fF" [file tail $path] [expr {$load * 1e15}]]

    # probes
    set probes [dict create \
        probe       [dict create values $pattern       roles [lrepeat [llength $pattern] normal]] \
        short_probe [dict create values $short_pattern roles $short_roles]]
    set batch {}
    dict for {name probe} $probes {
        set values [dict get $probe values]
        set edges [llength $values]
        set sources [probe_sources $edges $values]
        lappend batch [list [file join $folder $name] [deck $header $netlist $ports $vdd $sources $load $edges] $edges]
    }
    set waveforms [simulate $batch]
    set measured [dict create]
    dict for {name probe} $probes {
        set values [dict get $probe values]
        set waveform [dict get $waveforms [file join $folder $name]]
        set clock [clock_edges $waveform $vdd [llength $values]]
        set pulses [pulses $waveform $vdd $clock]
        if {[catch {check_starts $waveform $vdd $pulses [dict get $probe roles] $values} message]} {
            error "$name: $message"
        }
        dict set measured $name [dict create clock $clock pulses $pulses drivers [drivers $waveform $vdd] \
            early [early_delays $waveform $vdd [samples $clock $pulses $values]]]
    }

    # Capture and short runs go together, each scheduled from the PULS
    # falls of its own run before until D lies within the tolerance.
    set tracks [dict create \
        capture     [dict create probe probe       kind ""] \
        setup_short [dict create probe short_probe kind setup] \
        hold_short  [dict create probe short_probe kind hold]]
    set state [dict create]
    dict for {name track} $tracks {
        set probe [dict get $track probe]
        dict set state $name [dict merge [dict get $probes $probe] [dict get $measured $probe] $track]
    }
    set open [dict keys $tracks]
    for {set run 1} {[llength $open] > 0} {incr run} {
        set batch {}
        foreach name $open {
            set track [dict get $state $name]
            set values [dict get $track values]
            set edges [llength $values]
            set rows [schedule $tables [dict get $track clock] [dict get $track pulses] [dict get $track drivers] $edges $values]
            if {[dict get $track kind] ne ""} {
                set rows [shorten $rows [dict get $track roles] [dict get $track kind]]
            }
            dict set state $name rows $rows
            set sources [capture_sources $rows [dict get $track drivers] $values]
            lappend batch [list [file join $folder $name$run] [deck $header $netlist $ports $vdd $sources $load $edges] $edges]
        }
        set waveforms [simulate $batch]

        set still {}
        foreach name $open {
            set track [dict get $state $name]
            set waveform [dict get $waveforms [file join $folder $name$run]]
            set clock [clock_edges $waveform $vdd [llength [dict get $track values]]]
            set pulses [pulses $waveform $vdd $clock]
            set rows [realised $waveform $vdd [dict get $track rows] $pulses]
            dict set state $name [dict merge $track [dict create clock $clock pulses $pulses \
                drivers [drivers $waveform $vdd] rows $rows waveform $waveform runs $run]]
            lassign [deviation $rows] distance bit edge
            if {$distance <= $tolerance} {
                continue
            }
            if {$run == $runs} {
                error [format "%s: D of bit %d edge %d lies %.1f ps from its schedule after %d runs" \
                    $name $bit $edge [expr {$distance * 1e12}] $runs]
            }
            lappend still $name
        }
        set open $still
    }
    puts "runs: [join [lmap name [dict keys $tracks] {list $name [dict get $state $name runs]}] {, }]"

    # verdicts
    set track [dict get $state capture]
    set samples [samples [dict get $track clock] [dict get $track pulses] $pattern]
    set missed [misses [dict get $track waveform] $vdd $samples [dict get $measured probe early]]

    set cases {}
    set unjudged {}
    foreach name {setup_short hold_short} {
        set track [dict get $state $name]
        set waveform [dict get $track waveform]
        set pulses [dict get $track pulses]
        set values [dict get $track values]
        if {[catch {check_starts $waveform $vdd $pulses [dict get $track roles] $values} message]} {
            lappend unjudged "$name: $message"
            continue
        }
        set samples [samples [dict get $track clock] $pulses $values]
        set verdicts [verdicts $waveform $vdd $samples [dict get $measured short_probe early]]
        lappend cases {*}[cases [dict get $track kind] [dict get $track rows] $verdicts]
    }
    if {[llength $unjudged] > 0} {
        error [join $unjudged "\n"]
    }

    puts [report [dict get $state capture rows] $missed $cases]
}

if {[info script] eq $argv0} {
    if {[catch {capture::main $argv} message]} {
        puts stderr "capture: $message"
        exit 1
    }
}
