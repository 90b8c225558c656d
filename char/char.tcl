#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# char.tcl : characterises the leaf cells into one Liberty a corner
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach file {spice.tcl pool.tcl deck.tcl cells.tcl liberty.tcl} {
    source [file join $here $file]
}

namespace eval char {
    variable root [file dirname $::here]

    # a level is settled within this share of vdd of its rail
    variable settled 0.02

    # a leakage state's checked nodes must lie this close to a rail
    variable rail_margin 0.10

    # a sharp bend: neighbouring slopes of a table differ by this factor
    variable bend_ratio 5.0
}

# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

# area from the SIZE of the cell's LEF
proc char::area {lef cell} {
    set text [files::read_text $lef area]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "area: no SIZE of $cell in $lef"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        error "area: garbled SIZE $width BY $height in $lef"
    }
    return [expr {round($width * $height * 1e4) / 1e4}]
}

# ------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------

# The arcs of a combinational cell: one for each output, input and
# side state in which the input toggles the output.
proc char::arcs {cell} {
    set arcs {}
    foreach {output function} [dict get [cells::get $cell] outputs] {
        foreach pin [cells::inputs $function] {
            lassign [cells::sense $function $pin] sense sides
            set index 0
            foreach side $sides {
                lappend arcs [dict create output $output pin $pin sense $sense \
                                  side $side index $index]
                incr index
            }
        }
    }
    return $arcs
}

proc char::arc_key {corner_name cell arc} {
    return [list $corner_name $cell [dict get $arc pin] [dict get $arc output] [dict get $arc index]]
}

proc char::arc_folder {run corner_name cell arc} {
    return [file join $run $corner_name $cell arc_[dict get $arc pin]_[dict get $arc output]_[dict get $arc index]]
}

proc char::arc_job {run corner cell netlist arc slews loads} {
    set name [dict get $corner name]
    set folder [arc_folder $run $name $cell $arc]
    set text [deck::arc cell $cell corner $corner header [spice::header $corner] \
                  netlist $netlist pin [dict get $arc pin] output [dict get $arc output] \
                  sense [dict get $arc sense] side [dict get $arc side] \
                  slews $slews loads $loads settle [dict get [cells::get $cell] settle]]
    return [list $name/$cell/[file tail $folder] $folder [spice::prepare $folder $text]]
}

# the input states of a cell, and the nodes checked in each
proc char::leakage_plan {cell} {
    set description [cells::get $cell]
    if {[dict get $description kind] eq "tap"} {
        return [list {{}} {}]
    }
    set inputs {}
    set outputs {}
    foreach {output function} [dict get $description outputs] {
        lappend outputs $output
        foreach pin [cells::inputs $function] {
            if {$pin ni $inputs} {
                lappend inputs $pin
            }
        }
    }
    return [list [cells::states $inputs] $outputs]
}

proc char::leakage_job {run corner cell netlist} {
    lassign [leakage_plan $cell] states nodes
    set name [dict get $corner name]
    set folder [file join $run $name $cell leakage]
    set header [spice::header $corner]
    set settle [spice::prepare $folder [deck::leakage_settle $cell $corner $header $netlist $states] settle]
    set op [spice::prepare $folder [deck::leakage_op $cell $corner $header $netlist $states $nodes]]
    return [list $name/$cell/leakage $folder "$settle && $op"]
}

# ------------------------------------------------------------------
# results
# ------------------------------------------------------------------

# Tables of one arc run, checked point by point against the grid.
proc char::arc_tables {folder corner cell arc slews loads} {
    variable settled
    set vdd [dict get $corner vdd]
    set rows [spice::results [spice::log $folder]]
    set expected [expr {[llength $slews] * [llength $loads]}]
    if {[llength $rows] != $expected} {
        error "$folder: [llength $rows] result lines for $expected grid points"
    }
    set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    set start_level [expr {$first eq "rise" ? 0 : $vdd}]

    set tables [dict create]
    set index 0
    foreach slew $slews {
        foreach load $loads {
            set row [lindex $rows $index]
            incr index
            if {[dict get $row name] ne "point"} {
                error "$folder: result line $index is '[dict get $row name]', not a point"
            }
            foreach {key value scale} [list slew $slew 1e-9 load $load 1e-12] {
                if {abs([dict get $row $key] - $value * $scale) > 1e-6 * $value * $scale} {
                    error "$folder: point $index has $key [dict get $row $key], the grid $value"
                }
            }
            # each half period must end settled
            foreach {time level} [list t1 $start_level t2 [expr {$vdd - $start_level}] t3 $start_level] {
                if {abs([dict get $row level_$time] - $level) > $settled * $vdd} {
                    error "$folder: [dict get [cells::get $cell] settle] ns is too short to settle\
                           at slew $slew, load $load ([dict get $arc output] is\
                           [dict get $row level_$time] V before $time)"
                }
            }
            set values [point_values $row $vdd [expr {$load * 1e-12}] $first]
            dict for {key value} $values {
                dict lappend tables $key $value
            }
        }
    }

    # fold each flat list into rows of loads
    set result [dict create]
    set width [llength $loads]
    dict for {key flat} $tables {
        set rows {}
        for {set i 0} {$i < [llength $flat]} {incr i $width} {
            lappend rows [lrange $flat $i [expr {$i + $width - 1}]]
        }
        dict set result $key $rows
    }
    return $result
}

# Figures of one grid point in Liberty units (ns, pJ, pF). Energy is
# the charge drawn from VDD over the half period, less the resting
# current over that time and less the load's C V^2 on a rising output.
proc char::point_values {row vdd load first} {
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set values [dict create]
    foreach edge {rise fall} {
        set delay [dict get $row delay_$edge]
        set transition [dict get $row transition_$edge]
        if {$delay <= 0 || $transition <= 0} {
            error "point at slew [dict get $row slew]: $edge delay $delay s or transition $transition s is not positive"
        }
        dict set values cell_$edge [expr {$delay * 1e9}]
        dict set values ${edge}_transition [expr {$transition * 1e9}]
    }
    foreach {edge from to} [list $first t1 t2 $second t2 t3] {
        set window [expr {[dict get $row $to] - [dict get $row $from]}]
        set rest [expr {-$vdd * ([dict get $row rest_$from] + [dict get $row rest_$to]) / 2.0}]
        set energy [expr {-$vdd * [dict get $row charge_$edge] - $rest * $window}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set values ${edge}_power [expr {$energy * 1e12}]
    }
    dict set values rise_capacitance [expr {-[dict get $row input_rise] / $vdd * 1e12}]
    dict set values fall_capacitance [expr {[dict get $row input_fall] / $vdd * 1e12}]
    return $values
}

# Leakage of each state in pW, rejecting any state whose checked nodes
# are not at a rail, or whose outputs are not the function's.
proc char::leakage_states {folder corner cell} {
    variable rail_margin
    set vdd [dict get $corner vdd]
    lassign [leakage_plan $cell] states nodes
    set rows [spice::results [spice::log $folder]]
    if {[llength $rows] != [llength $states]} {
        error "$folder: [llength $rows] result lines for [llength $states] states"
    }
    set functions [expr {[dict get [cells::get $cell] kind] eq "tap" ? {} : [dict get [cells::get $cell] outputs]}]
    set result {}
    foreach state $states row $rows {
        foreach node $nodes {
            if {![dict exists $row node_$node]} {
                error "$folder: no level of $node in state [cells::when $state]"
            }
            set level [dict get $row node_$node]
            if {min(abs($level), abs($level - $vdd)) > $rail_margin * $vdd} {
                error "$folder: $node rests at $level V in state [cells::when $state], not within [expr {round($rail_margin * 100)}] % of a rail"
            }
            if {[dict exists $functions $node]} {
                set logic [cells::evaluate [dict get $functions $node] $state]
                if {($level > $vdd / 2) != $logic} {
                    error "$folder: $node rests at $level V in state [cells::when $state], where its function gives $logic"
                }
            }
        }
        lappend result [list [cells::when $state] [expr {[dict get $row power] * 1e12}]]
    }
    return $result
}

# ------------------------------------------------------------------
# grid refinement
# ------------------------------------------------------------------

# Index values to add to an axis where a table bends sharply: the
# middle of the steeper segment at a bend, where the slopes on the two
# sides differ in sign or by more than bend_ratio.
proc char::bends {axis rows {along index_1}} {
    variable bend_ratio
    set added {}
    if {$along eq "index_2"} {
        set lines $rows
    } else {
        set lines {}
        for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
            lappend lines [lmap row $rows {lindex $row $column}]
        }
    }
    foreach line $lines {
        for {set i 1} {$i < [llength $axis] - 1} {incr i} {
            set x0 [lindex $axis [expr {$i - 1}]]
            set x1 [lindex $axis $i]
            set x2 [lindex $axis [expr {$i + 1}]]
            set s1 [expr {([lindex $line $i] - [lindex $line [expr {$i - 1}]]) / ($x1 - $x0)}]
            set s2 [expr {([lindex $line [expr {$i + 1}]] - [lindex $line $i]) / ($x2 - $x1)}]
            set small [expr {min(abs($s1), abs($s2))}]
            set large [expr {max(abs($s1), abs($s2))}]
            if {$large == 0} {
                continue
            }
            if {$s1 * $s2 < 0 || $small * $bend_ratio < $large} {
                set middle [expr {abs($s1) > abs($s2) ? ($x0 + $x1) / 2.0 : ($x1 + $x2) / 2.0}]
                set middle [format %.4g $middle]
                if {$middle ni $added && $middle ni $axis} {
                    lappend added $middle
                }
            }
        }
    }
    return $added
}

# the grid with the points that the delay and slew tables ask for
proc char::refine {slews loads tables} {
    set new_slews $slews
    set new_loads $loads
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        lappend new_slews {*}[bends $slews [dict get $tables $table] index_1]
        lappend new_loads {*}[bends $loads [dict get $tables $table] index_2]
    }
    return [list [lsort -real -unique $new_slews] [lsort -real -unique $new_loads]]
}

# ------------------------------------------------------------------
# one run
# ------------------------------------------------------------------

proc char::run {options} {
    set corners [spice::corners]
    set run      [dict get $options run]
    set netlists [dict get $options netlists]
    set lefs     [dict get $options lef]
    set out      [dict get $options out]
    set names    [dict get $options cells]
    file delete -force $run

    # first pass on the plain grid
    set grids [dict create]
    set planned {}
    set jobs {}
    dict for {corner_name corner} $corners {
        foreach cell $names {
            set netlist [file join $netlists $cell.spice]
            if {![file readable $netlist]} {
                error "char: no extracted netlist $netlist (run signoff extract)"
            }
            lappend jobs [leakage_job $run $corner $cell $netlist]
            if {[dict get [cells::get $cell] kind] ne "comb"} {
                continue
            }
            foreach arc [arcs $cell] {
                set grid [list $cells::slews [dict get [cells::get $cell] loads]]
                dict set grids [arc_key $corner_name $cell $arc] $grid
                lappend planned [list $corner $cell $arc]
                lappend jobs [arc_job $run $corner $cell $netlist $arc {*}$grid]
            }
        }
    }
    set started [clock milliseconds]
    set seconds [pool::run $jobs]

    # a second pass where a table bends sharply
    set measured [dict create]
    set again {}
    foreach item $planned {
        lassign $item corner cell arc
        set key [arc_key [dict get $corner name] $cell $arc]
        lassign [dict get $grids $key] slews loads
        set tables [arc_tables [arc_folder $run [dict get $corner name] $cell $arc] \
                        $corner $cell $arc $slews $loads]
        set grid [refine $slews $loads $tables]
        if {$grid eq [list $slews $loads]} {
            dict set measured $key [list $grid $tables]
            continue
        }
        dict set grids $key $grid
        set job [arc_job $run $corner $cell [file join $netlists $cell.spice] $arc {*}$grid]
        lset job 0 "[lindex $job 0] (bend)"
        lappend again $job
        puts "char: [lindex $job 0]: slews [lindex $grid 0], loads [lindex $grid 1]"
    }
    if {[llength $again] > 0} {
        set seconds [dict merge $seconds [pool::run $again]]
    }
    foreach item $planned {
        lassign $item corner cell arc
        set key [arc_key [dict get $corner name] $cell $arc]
        if {![dict exists $measured $key]} {
            lassign [dict get $grids $key] slews loads
            set tables [arc_tables [arc_folder $run [dict get $corner name] $cell $arc] \
                            $corner $cell $arc $slews $loads]
            dict set measured $key [list [dict get $grids $key] $tables]
        }
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # one Liberty a corner
    set written {}
    dict for {corner_name corner} $corners {
        set library [spice::library_name $corner]
        set entries {}
        foreach cell $names {
            lappend entries [cell_entry $run $corner $cell $lefs $measured]
        }
        set path [file join $out $library.lib]
        liberty::write $path $library $corner $entries
        lappend written $path
    }

    # run times
    set times ""
    dict for {name time} $seconds {
        append times [format "%-40s %6.2f s\n" $name $time]
    }
    append times [format "%-40s %6.2f s on %d job slots\n" wall $wall [pool::slots]]
    files::write_text [file join $run times.txt] $times
    puts "char: [dict size $seconds] runs in $wall s; wrote [join $written {, }]"
    return $written
}

# tables of two side states, each entry the larger of the two
proc char::slowest {previous tables} {
    dict for {name rows} $tables {
        set rows [lmap new $rows old [dict get $previous $name] {
            lmap a $new b $old {expr {max($a, $b)}}
        }]
        dict set previous $name $rows
    }
    return $previous
}

# Liberty entry of one cell at one corner, from the measured grid and
# tables of each arc. Tables of the same arc in several side states
# are merged by taking the slowest of each entry.
proc char::cell_entry {run corner cell lefs measured} {
    set corner_name [dict get $corner name]
    set description [cells::get $cell]
    set entry [dict create name $cell area [area [file join $lefs $cell.lef] $cell]]
    dict set entry leakage [leakage_states [file join $run $corner_name $cell leakage] $corner $cell]
    if {[dict get $description kind] eq "tap"} {
        dict set entry dont_use 1
        dict set entry pins {}
        return $entry
    }

    set merged [dict create]
    foreach arc [arcs $cell] {
        lassign [dict get $measured [arc_key $corner_name $cell $arc]] grid tables
        set pair [list [dict get $arc pin] [dict get $arc output]]
        if {[dict exists $merged $pair]} {
            if {[dict get $merged $pair grid] ne $grid} {
                error "char: side states of $cell $pair were run on different grids"
            }
            dict set merged $pair tables [slowest [dict get $merged $pair tables] $tables]
        } else {
            dict set merged $pair [dict create grid $grid tables $tables sense [dict get $arc sense]]
        }
    }

    # inputs: capacitance at the middle of each grid, the largest over outputs
    set pins {}
    set rise [dict create]
    set fall [dict create]
    dict for {pair arc} $merged {
        lassign [dict get $arc grid] slews loads
        set middle [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]]
        dict lappend rise [lindex $pair 0] [lindex [dict get $arc tables rise_capacitance] {*}$middle]
        dict lappend fall [lindex $pair 0] [lindex [dict get $arc tables fall_capacitance] {*}$middle]
    }
    dict for {pin values} $rise {
        set rise_capacitance [tcl::mathfunc::max {*}$values]
        set fall_capacitance [tcl::mathfunc::max {*}[dict get $fall $pin]]
        lappend pins [dict create name $pin direction input \
                          capacitance [expr {($rise_capacitance + $fall_capacitance) / 2.0}] \
                          rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance \
                          max_transition [lindex $cells::slews end]]
    }

    # outputs: timing and energy tables
    foreach {output function} [dict get $description outputs] {
        set timing {}
        set power {}
        dict for {pair arc} $merged {
            if {[lindex $pair 1] ne $output} {
                continue
            }
            lassign [dict get $arc grid] slews loads
            set tables [dict get $arc tables]
            set record [dict create related_pin [lindex $pair 0] timing_sense [dict get $arc sense]]
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                dict set record $name [dict create index_1 $slews index_2 $loads values [dict get $tables $name]]
            }
            lappend timing $record
            set record [dict create related_pin [lindex $pair 0]]
            foreach name {rise_power fall_power} {
                dict set record $name [dict create index_1 $slews index_2 $loads values [dict get $tables $name]]
            }
            lappend power $record
        }
        lappend pins [dict create name $output direction output function $function \
                          max_capacitance [lindex [dict get $description loads] end] \
                          timing $timing power $power]
    }
    dict set entry pins $pins
    return $entry
}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create \
        cells    [cells::names] \
        netlists [file join $char::root build extracted] \
        lef      [file join $char::root build lef] \
        out      [file join $char::root build lib] \
        run      [file join $char::root build char]]
    foreach {flag value} $argv {
        set key [string trimleft $flag -]
        if {![dict exists $options $key]} {
            puts stderr "char: unknown option $flag"
            exit 2
        }
        dict set options $key $value
    }
    if {[catch {char::run $options} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
