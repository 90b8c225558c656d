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
    # and the point between them lies this far (ns) off their chord
    variable bend_ratio 5.0
    variable bend_floor 0.001

    # a full pulse peaks this share of vdd above a rest level that lies
    # below pulse_rest of vdd
    variable pulse_peak 0.95
    variable pulse_rest 0.10

    # halvings of the min_pulse_width bracket after its two ends
    variable width_steps 8

    # A latch's setup or hold point passes while its output crosses half
    # vdd and comes within rail_margin of its rail, each no later than
    # this share above its time with data set early plus bound_floor (s)
    variable setup_bound 0.05
    variable bound_floor 2e-12

    # each written setup and hold entry is confirmed by a try that runs
    # this long (ns) after the enable rests, and stepped back at most
    # this many times
    variable confirm_tail 3.0
    variable confirm_steps 8

    # halvings of each latch search bracket after its two ends, and the
    # time (ns) by which the setup and hold brackets reach past the
    # enable's ramps
    variable latch_steps 7
    variable margin 0.1

    # the delivered pulse is run this long (s), and each of its parts
    # ends where it lies within shape_rest of vdd of the rest level
    variable shape_stop 1.3e-8
    variable shape_rest 0.002

    # a shape's points are thinned to lie within this share of vdd
    variable shape_tolerance 0.001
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
# side state in which the input toggles the output. A pulse cell has
# one, from its clock to its pulse output, for both clock edges. A
# latch has its data to output arc with the enable held high, and the
# enable's rising edge to the output.
proc char::arcs {cell} {
    set description [cells::get $cell]
    if {[dict get $description kind] eq "pulse"} {
        return [list [dict create output [dict get $description output] \
                          pin [dict get $description clock] sense pulse side {} index 0]]
    }
    if {[dict get $description kind] eq "latch"} {
        dict with description {}
        return [list [dict create output $output pin $data sense positive_unate side [list $enable 1] index 0] \
                    [dict create output $output pin $enable sense latch side {} index 0]]
    }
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

# the run folder of an arc, or of one part of its second pass
proc char::arc_folder {run corner_name cell arc {part ""}} {
    set folder arc_[dict get $arc pin]_[dict get $arc output]_[dict get $arc index]
    if {$part ne ""} {
        append folder _$part
    }
    return [file join $run $corner_name $cell $folder]
}

proc char::arc_job {run corner cell netlist arc slews loads {part ""}} {
    set name [dict get $corner name]
    set folder [arc_folder $run $name $cell $arc $part]
    set common [list cell $cell corner $corner header [spice::header $corner] \
                    netlist $netlist pin [dict get $arc pin] output [dict get $arc output] \
                    slews $slews loads $loads settle [dict get [cells::get $cell] settle]]
    if {[dict get $arc sense] eq "pulse"} {
        set text [deck::pulse_arc {*}$common]
    } elseif {[dict get $arc sense] eq "latch"} {
        set text [deck::latch_arc {*}[dict remove $common pin] enable [dict get $arc pin] \
                      data [dict get [cells::get $cell] data] settle [dict get [cells::get $cell] enable_settle]]
    } else {
        set text [deck::arc {*}$common sense [dict get $arc sense] side [dict get $arc side]]
    }
    return [list $name/$cell/[file tail $folder] $folder [spice::prepare $folder $text]]
}

# The input states of a cell, and the nodes checked in each. A
# latch's states also name the level stored on its output: with the
# enable low, every pair of data and output levels, and with it high,
# the output equal to the data.
proc char::leakage_plan {cell} {
    set description [cells::get $cell]
    if {[dict get $description kind] eq "tap"} {
        return [list {{}} {}]
    }
    if {[dict get $description kind] eq "latch"} {
        dict with description {}
        set states {}
        foreach {level stored} {0 0 0 1 1 0 1 1} {
            lappend states [list $data $level $enable 0 $output $stored]
        }
        foreach level {0 1} {
            lappend states [list $data $level $enable 1 $output $level]
        }
        return [list $states [dict keys $nodes]]
    }
    if {[dict get $description kind] eq "pulse"} {
        return [list [cells::states [list [dict get $description clock]]] \
                    [list [dict get $description output]]]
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
    set waves {}
    if {[dict get [cells::get $cell] kind] eq "latch"} {
        lassign [latch_states $cell $states] states waves
    }
    set name [dict get $corner name]
    set folder [file join $run $name $cell leakage]
    set header [spice::header $corner]
    set settle [spice::prepare $folder [deck::leakage_settle $cell $corner $header $netlist $states $waves] settle]
    set op [spice::prepare $folder [deck::leakage_op $cell $corner $header $netlist $states $nodes]]

    # wrnodev writes .ic lines, which an .op does not read, so they are
    # turned into .nodeset lines; with .ic a latch state can flip
    set nodeset {sed -e 's/^\.ic /.nodeset /' nodes.txt > nodeset.txt}
    return [list $name/$cell/leakage $folder "$settle && $nodeset && $op"]
}

# The input levels of each latch state, and the waves that set it in
# the settling run. The enable is high for 0.3 ns, so the output takes
# the data's stored level, and where the state's data differs from the
# stored level it changes 0.3 ns after the enable has fallen.
proc char::latch_states {cell states} {
    set description [cells::get $cell]
    dict with description {}
    set inputs {}
    set waves {}
    foreach state $states {
        set stored [expr {[dict get $state $output] ? "{vdd}" : 0}]
        set level [expr {[dict get $state $data] ? "{vdd}" : 0}]
        set wave {}
        if {![dict get $state $enable]} {
            dict set wave $enable "0 {vdd} 3e-10 {vdd} 3.2e-10 0"
            dict set wave $data "0 $stored 6e-10 $stored 6.2e-10 $level"
        }
        lappend inputs [dict remove $state $output]
        lappend waves $wave
    }
    return [list $inputs $waves]
}

# ------------------------------------------------------------------
# results
# ------------------------------------------------------------------

# Tables of one arc run, checked point by point against the grid.
proc char::arc_tables {folder corner cell arc slews loads} {
    variable settled
    set vdd [dict get $corner vdd]
    set first [expr {[dict get $arc sense] eq "positive_unate" ? "rise" : "fall"}]
    set start_level [expr {$first eq "rise" ? 0 : $vdd}]

    set tables [dict create]
    foreach {slew load row} [grid_points $folder $slews $loads] {
        # each half period must end settled
        foreach {time level} [list t1 $start_level t2 [expr {$vdd - $start_level}] t3 $start_level] {
            if {abs([dict get $row level_$time] - $level) > $settled * $vdd} {
                error "$folder: [dict get [cells::get $cell] settle] ns is too short to settle\
                       at slew $slew, load $load ([dict get $arc output] is\
                       [dict get $row level_$time] V before $time)"
            }
        }
        dict for {key value} [point_values $row $vdd [expr {$load * 1e-12}] $first] {
            dict lappend tables $key $value
        }
    }
    return [fold $tables [llength $loads]]
}

# The result lines of a grid run as slew, load and row, each checked to
# be the grid point it should be.
proc char::grid_points {folder slews loads} {
    set rows [spice::results [spice::log $folder]]
    set expected [expr {[llength $slews] * [llength $loads]}]
    if {[llength $rows] != $expected} {
        error "$folder: [llength $rows] result lines for $expected grid points"
    }
    set points {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            set row [lindex $rows $index]
            incr index
            check_point $folder $index $row $slew $load
            lappend points $slew $load $row
        }
    }
    return $points
}

# a result line that is the grid point it should be
proc char::check_point {folder index row slew load} {
    if {[dict get $row name] ne "point"} {
        error "$folder: result line $index is '[dict get $row name]', not a point"
    }
    foreach {key value scale} [list slew $slew 1e-9 load $load 1e-12] {
        if {![dict exists $row $key]} {
            error "$folder: point $index has no $key"
        }
        if {abs([dict get $row $key] - $value * $scale) > 1e-6 * $value * $scale} {
            error "$folder: point $index has $key [dict get $row $key], the grid $value"
        }
    }
}

# each flat list of a dict folded into rows of loads
proc char::fold {tables width} {
    set result [dict create]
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
# The windows are those of the first and the second output edge.
proc char::point_values {row vdd load first {windows {t1 t2 t2 t3}}} {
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
    foreach {edge from to} [list $first {*}[lrange $windows 0 1] $second {*}[lrange $windows 2 3]] {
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
    set description [cells::get $cell]
    switch -- [dict get $description kind] {
        comb    { set functions [dict get $description outputs] }
        latch   { set functions [dict get $description nodes] }
        default { set functions {} }
    }
    set pulse [expr {[dict get $description kind] eq "pulse" ? [dict get $description output] : ""}]
    set result {}
    foreach state $states row $rows {
        set label [expr {[llength $state] ? "in state [cells::when $state]" : "with no input"}]
        foreach node $nodes {
            if {![dict exists $row node_$node]} {
                error "$folder: no level of $node $label"
            }
            set level [dict get $row node_$node]
            if {min(abs($level), abs($level - $vdd)) > $rail_margin * $vdd} {
                error "$folder: $node rests at $level V $label, not within [expr {round($rail_margin * 100)}] % of a rail"
            }
            if {[dict exists $functions $node]} {
                set logic [cells::evaluate [dict get $functions $node] $state]
                if {($level > $vdd / 2) != $logic} {
                    error "$folder: $node rests at $level V $label, where its function gives $logic"
                }
            }
            if {$node eq $pulse && $level > $vdd / 2} {
                error "$folder: $node rests at $level V $label, where a pulse output rests low"
            }
        }
        lappend result [list [cells::when $state] [expr {[dict get $row power] * 1e12}]]
    }
    return $result
}

# ------------------------------------------------------------------
# pulse cells
# ------------------------------------------------------------------

# Why a pulse is not full, or "" if it is. Its rest level must lie
# below pulse_rest of vdd, and its peak pulse_peak of vdd above that.
proc char::pulse_fault {rest peak vdd} {
    variable pulse_peak
    variable pulse_rest
    if {$rest >= $pulse_rest * $vdd} {
        return "rests at [format %.4f $rest] V, not below [format %g [expr {$pulse_rest * 100}]] % of vdd"
    }
    if {$peak - $rest < $pulse_peak * $vdd} {
        return "peaks [format %.4f [expr {$peak - $rest}]] V above its rest, under [format %g [expr {$pulse_peak * 100}]] % of vdd"
    }
    return ""
}

# Tables of one pulse cell run, checked point by point against the
# grid. After each clock edge the output must make a full pulse and
# be settled low again before the next edge, in both copies of the
# cell.
proc char::pulse_tables {folder corner cell slews loads} {
    variable settled
    set vdd [dict get $corner vdd]
    set output [dict get [cells::get $cell] output]

    set tables [dict create]
    foreach {slew load row} [grid_points $folder $slews $loads] {
        set high " of the copy whose clock rests high"
        foreach {level time copy} [list level_t1 t1 "" level_t2 t2 "" level_t3 t3 "" \
                                       rested_level_t1 t1 $high rested_level_t2 t2 $high] {
            if {abs([dict get $row $level]) > $settled * $vdd} {
                error "$folder: [dict get [cells::get $cell] settle] ns is too short to settle\
                       at slew $slew, load $load ($output$copy is [dict get $row $level] V before $time)"
            }
        }
        foreach {measured level edge} {rising level_t1 "rising clock edge" falling level_t2 "falling clock edge"
                                       rested_falling rested_level_t1 "falling clock edge from rest"} {
            set fault [pulse_fault [dict get $row $level] [dict get $row ${measured}_peak] $vdd]
            if {$fault ne ""} {
                error "$folder: at slew $slew, load $load the pulse after the $edge $fault"
            }
        }
        dict for {key value} [pulse_values $row $vdd [expr {$load * 1e-12}]] {
            dict lappend tables $key $value
        }
    }
    return [fold $tables [llength $loads]]
}

# Figures of one grid point in Liberty units (ns, pJ, pF), the timing
# keyed by edge,table. Each edge's delays and transitions are those
# after a clock that has rested: the rising edge of the copy whose
# clock rests low, the falling edge of the copy whose clock rests high.
# The energy is that of a running clock: each clock edge of the first
# copy makes one whole output pulse, whose energy is the charge drawn
# from VDD over its half period, less the resting current over that
# time and less the load's C V^2 once. A clock period holds two output
# rises and two falls, so rise_power and fall_power each carry a
# quarter of the energy of both pulses.
proc char::pulse_values {row vdd load} {
    set values [dict create]
    foreach {edge measured} {rising rising falling rested_falling} {
        foreach transition {rise fall} {
            set delay [dict get $row ${measured}_delay_$transition]
            set slope [dict get $row ${measured}_transition_$transition]
            if {$delay <= 0 || $slope <= 0} {
                error "point at slew [dict get $row slew]: $edge edge $transition delay $delay s or transition $slope s is not positive"
            }
            dict set values ${edge}_edge,cell_$transition [expr {$delay * 1e9}]
            dict set values ${edge}_edge,${transition}_transition [expr {$slope * 1e9}]
        }
    }
    set energy 0.0
    foreach {edge from to} {rising t1 t2 falling t2 t3} {
        set window [expr {[dict get $row $to] - [dict get $row $from]}]
        set rest [expr {-$vdd * ([dict get $row rest_$from] + [dict get $row rest_$to]) / 2.0}]
        set energy [expr {$energy - $vdd * [dict get $row ${edge}_charge] - $rest * $window - $load * $vdd * $vdd}]
    }
    dict set values rise_power [expr {$energy / 4.0 * 1e12}]
    dict set values fall_power [expr {$energy / 4.0 * 1e12}]
    dict set values rise_capacitance [expr {-[dict get $row input_rise] / $vdd * 1e12}]
    dict set values fall_capacitance [expr {[dict get $row input_fall] / $vdd * 1e12}]
    return $values
}

# Samples {time clock output} of a wrdata file with a header line,
# every value a finite number and time never falling.
proc char::wave {path} {
    set lines [split [string trim [files::read_text $path wave]] \n]
    set header [lindex $lines 0]
    if {[llength $header] != 3 || [lindex $header 0] ne "time"} {
        error "wave: $path starts with '$header', not time and two signals"
    }
    set samples {}
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != 3} {
            error "wave: $path:$number: '$line' is not three values"
        }
        foreach value $line {
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                error "wave: $path:$number: '$value' is not a finite number"
            }
        }
        if {[lindex $line 0] < $previous} {
            error "wave: $path:$number: time goes back to [lindex $line 0]"
        }
        set previous [lindex $line 0]
        lappend samples [list {*}$line]
    }
    if {[llength $samples] < 2} {
        error "wave: $path holds fewer than two samples"
    }
    return $samples
}

# The output excursions after the first clock edge (50 % of vdd), each
# as {rest peak}. An excursion rises to pulse_rest of vdd and ends
# back below it. The first rests at the level just before the edge,
# each later one at the lowest level since the end of the one before.
# An excursion still open at the end of the samples is not counted.
proc char::pulses {samples vdd} {
    variable pulse_rest
    set limit [expr {$pulse_rest * $vdd}]
    set first [lindex $samples 0 1]
    set edge ""
    for {set i 1} {$i < [llength $samples]} {incr i} {
        set level [lindex $samples $i 1]
        if {($first < $vdd / 2) != ($level < $vdd / 2)} {
            set edge $i
            break
        }
    }
    if {$edge eq ""} {
        error "pulses: the clock never crosses [expr {$vdd / 2}] V"
    }

    set found {}
    set floor [lindex $samples [expr {$edge - 1}] 2]
    set peak ""
    foreach sample [lrange $samples $edge end] {
        set level [lindex $sample 2]
        if {$peak eq ""} {
            if {$level >= $limit} {
                set peak $level
            } else {
                set floor [expr {min($floor, $level)}]
            }
        } elseif {$level < $limit} {
            lappend found [list $floor $peak]
            set peak ""
            set floor $level
        } else {
            set peak [expr {max($peak, $level)}]
        }
    }
    return $found
}

# number of full pulses in a wave file
proc char::full_pulses {path vdd} {
    set count 0
    foreach pulse [pulses [wave $path] $vdd] {
        if {[pulse_fault {*}$pulse $vdd] eq ""} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------
# min_pulse_width
# ------------------------------------------------------------------

# A search for the shortest clock phase (high or low) that still gives
# two separate full pulses, at the largest load of the grid. Step 0
# runs both ends of the cell's bracket, and each later step halves it.
proc char::width_search {corner cell netlist phase slew} {
    lassign [dict get [cells::get $cell] widths] low high
    return [dict create corner $corner cell $cell netlist $netlist phase $phase \
                slew $slew low $low high $high step 0]
}

proc char::width_folder {run search} {
    return [file join $run [dict get $search corner name] [dict get $search cell] \
                width_[dict get $search phase]_[dict get $search slew]_[dict get $search step]]
}

# values that a bisection step tries: both ends first, then the middle
proc char::bisection {search} {
    if {[dict get $search step] == 0} {
        return [list [dict get $search low] [dict get $search high]]
    }
    return [list [expr {([dict get $search low] + [dict get $search high]) / 2.0}]]
}

proc char::width_tries {search} {
    return [bisection $search]
}

proc char::width_done {search} {
    variable width_steps
    return [expr {[dict get $search step] > $width_steps}]
}

# The chain switches away from 50 % of vdd, so a slower clock edge
# lengthens the shortest high phase and shortens the low one (about
# 10 ps each at tt from 0.01 to 0.12 ns). Each phase is therefore
# searched at the first and the middle slew of the grid, and the longer
# result is kept. Slower edges take longer than the phases themselves.
proc char::width_job {run search} {
    set corner [dict get $search corner]
    set cell [dict get $search cell]
    set description [cells::get $cell]
    set folder [width_folder $run $search]
    set text [deck::pulse_width cell $cell corner $corner header [spice::header $corner] \
                  netlist [dict get $search netlist] pin [dict get $description clock] \
                  output [dict get $description output] \
                  slew [dict get $search slew] \
                  load [lindex [dict get $description loads] end] phase [dict get $search phase] \
                  widths [width_tries $search] settle [dict get $description settle]]
    return [list [dict get $corner name]/$cell/[file tail $folder] $folder [spice::prepare $folder $text]]
}

# the search moved on by the finished run of its step
proc char::width_next {run search} {
    set folder [width_folder $run $search]
    set phase [dict get $search phase]
    set tries [width_tries $search]
    set rows [spice::results [spice::log $folder]]
    if {[llength $rows] != [llength $tries]} {
        error "$folder: [llength $rows] result lines for [llength $tries] widths"
    }
    set passes {}
    set index 0
    foreach width $tries row $rows {
        if {[dict get $row name] ne "width" || ![dict exists $row width]
            || abs([dict get $row width] - $width * 1e-9) > 1e-6 * $width * 1e-9} {
            error "$folder: result line [expr {$index + 1}] is not the run of width $width ns"
        }
        set count [full_pulses [file join $folder width$index.txt] [dict get $search corner vdd]]
        lappend passes [expr {$count == 2}]
        incr index
    }

    if {[dict get $search step] == 0} {
        lassign $passes low high
        if {$low} {
            error "$folder: a $phase phase of [dict get $search low] ns, the bottom of the search, already gives two full pulses"
        }
        if {!$high} {
            error "$folder: a $phase phase of [dict get $search high] ns, the top of the search, gives no two full pulses"
        }
    } elseif {[lindex $passes 0]} {
        dict set search high [lindex $tries 0]
    } else {
        dict set search low [lindex $tries 0]
    }
    dict incr search step
    return $search
}

# Liberty entry of a pulse cell at one corner. The clock's capacitance
# is taken at the middle of the grid, and the shortest phases are the
# passing ends of the searches.
proc char::pulse_pins {cell tables grid widths} {
    set description [cells::get $cell]
    lassign $grid slews loads
    set middle [list [expr {[llength $slews] / 2}] [expr {[llength $loads] / 2}]]
    set rise [lindex [dict get $tables rise_capacitance] {*}$middle]
    set fall [lindex [dict get $tables fall_capacitance] {*}$middle]
    set clock [dict create name [dict get $description clock] direction input clock true \
                   capacitance [expr {($rise + $fall) / 2.0}] \
                   rise_capacitance $rise fall_capacitance $fall \
                   max_transition [lindex $cells::slews end] \
                   min_pulse_width_high [dict get $widths high] \
                   min_pulse_width_low [dict get $widths low]]

    set timing {}
    foreach type {rising_edge falling_edge} {
        set record [dict create related_pin [dict get $description clock] timing_type $type]
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            dict set record $name [dict create index_1 $slews index_2 $loads \
                                       values [dict get $tables $type,$name]]
        }
        lappend timing $record
    }
    set power [dict create related_pin [dict get $description clock]]
    foreach name {rise_power fall_power} {
        dict set power $name [dict create index_1 $slews index_2 $loads values [dict get $tables $name]]
    }
    set output [dict create name [dict get $description output] direction output \
                    max_capacitance [lindex $loads end] timing $timing power [list $power]]
    return [list $clock $output]
}

# ------------------------------------------------------------------
# delivered pulse
# ------------------------------------------------------------------

proc char::shape_folder {run corner_name cell} {
    return [file join $run $corner_name $cell shape]
}

# The latch's fixture deck with the corner's models and the driver's
# netlist, writing CLK and the enable at the far flop. The fixture's
# own .control part is replaced, and each of its modelled flop loads
# by the cell's own netlist with data and output high and the largest
# load on the output. The modelled loads carry the kit's pre-layout
# allowance and no wiring, and gave a far-flop fall slew of 79.9 ps at
# tt where a group of extracted flops gives 70.8 ps.
proc char::shape_deck {corner cell netlists} {
    variable root
    variable shape_stop
    set description [cells::get $cell]
    set netlist [file join $netlists [dict get $description driver].spice]
    if {![file readable $netlist]} {
        error "char: no extracted netlist $netlist of the driver of $cell"
    }
    set own [file join $netlists $cell.spice]
    if {![file readable $own]} {
        error "char: no extracted netlist $own of $cell"
    }
    set ports [deck::ports $own $cell]
    set path [file join $root [dict get $description fixture]]
    set lines [split [files::read_text $path fixture] \n]
    set end [lsearch -regexp $lines {^\s*\.control}]
    if {$end < 0} {
        error "char: fixture $path has no .control part"
    }
    set probe [dict get $description probe]
    if {[lsearch -regexp [lrange $lines 1 $end-1] "(?i)\\s${probe}(\\s|\$)"] < 0} {
        error "char: fixture $path has no node $probe"
    }

    set data [dict get $description data]
    set enable [dict get $description enable]
    set output [dict get $description output]
    set load [lindex [dict get $description loads] end]
    set state [list $data 1 $enable 0 $output 1]
    set deck [list "[lindex $lines 0], [dict get $corner name]" [spice::header $corner] \
                  ".include $netlist" ".include $own"]
    set flops 0
    foreach line [lrange $lines 1 $end-1] {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+VDD\s+VSS\s+flop_puls\s*$} $line -> name pin]} {
            lappend deck $line
            continue
        }
        set connections [dict create $data VDD $enable $pin $output ${output}_$name VDD VDD VSS VSS]
        set nets [lmap port $ports {
            if {![dict exists $connections $port]} {
                error "char: $cell has port $port, which the shape deck does not connect"
            }
            dict get $connections $port
        }]
        lappend deck "$name [join $nets] $cell" "cload_$name ${output}_$name 0 [format %g [expr {$load * 1e-12}]]"
        set nodeset {}
        dict for {node function} [dict get $description nodes] {
            set net [expr {[dict exists $connections $node] ? [dict get $connections $node] : "$name.$node"}]
            lappend nodeset "v($net)=[expr {[cells::evaluate $function $state] * [dict get $corner vdd]}]"
        }
        lappend deck ".nodeset [join $nodeset]"
        incr flops
    }
    if {$flops == 0} {
        error "char: fixture $path has no flop_puls load to replace"
    }
    lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "tran 1e-12 $shape_stop 0 2e-12" "wrdata shape.txt v(clk) v($probe)" ".endc" ".end"
    return [join $deck \n]\n
}

proc char::shape_job {run corner cell netlists} {
    set folder [shape_folder $run [dict get $corner name] $cell]
    return [list [dict get $corner name]/$cell/shape $folder \
                [spice::prepare $folder [shape_deck $corner $cell $netlists]]]
}

# The narrowest and the widest of the pulses at the probe after every
# clock edge (50 % of vdd), by their 50 % widths
proc char::shapes {samples vdd} {
    set edges {}
    set previous [lindex $samples 0 1]
    foreach sample [lrange $samples 1 end] {
        set level [lindex $sample 1]
        if {($previous < $vdd / 2) != ($level < $vdd / 2)} {
            lappend edges [lindex $sample 0]
        }
        set previous $level
    }
    if {[llength $edges] < 2} {
        error "shapes: the clock crosses [expr {$vdd / 2}] V [llength $edges] times, not at least twice"
    }
    set found {}
    foreach start $edges end [concat [lrange $edges 1 end] Inf] {
        set shape [pulse_shape $samples $vdd $start $end]
        lappend found [list $shape [dict get $shape width]]
    }
    set found [lsort -real -index 1 $found]
    return [dict create narrow [lindex $found 0 0] wide [lindex $found end 0]]
}

# One pulse of the probe between two times as its 50 % width and the
# 20 to 80 % time of its fall (ns), its rising part up to the peak and
# its falling part from the peak back to rest. Each part is a list of
# {time level} points, time (ns) from its own 50 % crossing and level
# as a share of vdd above the rest level before the pulse.
proc char::pulse_shape {samples vdd start end} {
    variable pulse_peak
    variable pulse_rest
    variable shape_rest
    variable shape_tolerance
    set window [lmap sample $samples {
        if {[lindex $sample 0] < $start || [lindex $sample 0] >= $end} continue
        list [lindex $sample 0] [expr {[lindex $sample 2] / $vdd}]
    }]
    if {[llength $window] < 3} {
        error "pulse_shape: no samples after the clock edge at $start s"
    }
    set rest [lindex $window 0 1]
    set top 0
    for {set i 1} {$i < [llength $window]} {incr i} {
        if {[lindex $window $i 1] > [lindex $window $top 1]} {
            set top $i
        }
    }
    set peak [lindex $window $top 1]
    if {$rest >= $pulse_rest || $peak - $rest < $pulse_peak} {
        error [format "pulse_shape: the pulse after %.4g s rests at %.1f %% and peaks %.1f %% above it, not a full pulse" \
                   $start [expr {$rest * 100}] [expr {($peak - $rest) * 100}]]
    }

    # rising part from its last rest sample, falling part to its first
    set first $top
    while {$first > 0 && [lindex $window $first 1] - $rest > $shape_rest} {
        incr first -1
    }
    set last $top
    while {$last < [llength $window] - 1 && [lindex $window $last 1] - $rest > $shape_rest} {
        incr last
    }
    if {$first == 0 || [lindex $window $last 1] - $rest > $shape_rest} {
        error [format "pulse_shape: the pulse after %.4g s does not rest within the samples" $start]
    }
    set rising [lrange $window $first $top]
    set falling [lrange $window $top $last]

    # crossing reads its level from the third column
    set rows [lmap point $rising {list [lindex $point 0] 0 [lindex $point 1]}]
    set rise50 [crossing $rows 2 0.5 rise first]
    set rows [lmap point $falling {list [lindex $point 0] 0 [lindex $point 1]}]
    set fall50 [crossing $rows 2 0.5 fall first]
    set fall80 [crossing $rows 2 0.8 fall first]
    set fall20 [crossing $rows 2 0.2 fall first]

    set parts {}
    foreach part [list $rising $falling] origin [list $rise50 $fall50] {
        lappend parts [lmap point $part {
            list [expr {([lindex $point 0] - $origin) * 1e9}] [expr {[lindex $point 1] - $rest}]
        }]
    }
    lassign $parts rise fall
    lset rise 0 1 0.0
    lset fall end 1 0.0
    set rise [thin $rise $shape_tolerance]
    set fall [thin $fall $shape_tolerance]
    return [dict create width [expr {($fall50 - $rise50) * 1e9}] slew [expr {($fall20 - $fall80) * 1e9}] \
                rise $rise fall $fall]
}

# The points of a line that keep every dropped point within a
# tolerance of the chord between its kept neighbours
proc char::thin {points tolerance} {
    set kept [list [lindex $points 0]]
    set anchor 0
    set count [llength $points]
    for {set next 2} {$next < $count} {incr next} {
        lassign [lindex $points $anchor] t0 v0
        lassign [lindex $points $next] t1 v1
        for {set i [expr {$anchor + 1}]} {$i < $next} {incr i} {
            lassign [lindex $points $i] time level
            if {abs($v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) - $level) > $tolerance} {
                set anchor [expr {$next - 1}]
                lappend kept [lindex $points $anchor]
                break
            }
        }
    }
    lappend kept [lindex $points end]
    return $kept
}

# A straight ramp of a 20 to 80 % slew (ns) at each edge
proc char::ramp_shape {width slew} {
    set half [expr {$slew / 0.6 / 2.0}]
    return [dict create width $width slew $slew \
                rise [list [list -$half 0.0] [list $half 1.0]] fall [list [list -$half 1.0] [list $half 0.0]]]
}

# Times (ns) of a shape at scale 1 from its 50 % points: the rise
# starts before and settles (within settled of vdd of its peak) after
# the rising one, and the fall starts from settled before and comes to
# rest after the falling one
proc char::shape_extent {shape} {
    variable settled
    set rise [dict get $shape rise]
    set fall [dict get $shape fall]
    set high [expr {[lindex $rise end 1] - $settled}]
    foreach point $rise {
        if {[lindex $point 1] >= $high} {
            set after_rise [lindex $point 0]
            break
        }
    }
    set high [expr {[lindex $fall 0 1] - $settled}]
    foreach point $fall {
        if {[lindex $point 1] < $high} {
            break
        }
        set before_fall [expr {-[lindex $point 0]}]
    }
    return [list [expr {-[lindex $rise 0 0]}] $after_rise $before_fall [lindex $fall end 0]]
}

# enable slew index of a corner: the narrow pulse's fall slew times
# each factor, to 1 ps
proc char::enable_slews {cell shapes} {
    set slew [dict get $shapes narrow slew]
    return [lmap factor [dict get [cells::get $cell] enable_factors] {
        expr {round($slew * $factor * 1000) / 1000.0}
    }]
}

# ------------------------------------------------------------------
# latches
# ------------------------------------------------------------------

# Tables of a latch's enable arc, checked point by point against the
# grid. The output must be settled low before the enable rises at t1
# and at the end, and high before t2 and t3.
proc char::latch_tables {folder corner cell slews loads} {
    variable settled
    set vdd [dict get $corner vdd]
    set output [dict get [cells::get $cell] output]

    set tables [dict create]
    foreach {slew load row} [grid_points $folder $slews $loads] {
        foreach {time level} [list t1 0 t2 $vdd t3 $vdd t4 0] {
            if {abs([dict get $row level_$time] - $level) > $settled * $vdd} {
                error "$folder: [dict get [cells::get $cell] enable_settle] ns is too short to settle\
                       at slew $slew, load $load ($output is [dict get $row level_$time] V before $time)"
            }
        }
        dict for {key value} [point_values $row $vdd [expr {$load * 1e-12}] rise {t1 t2 t3 t4}] {
            dict lappend tables $key $value
        }
    }
    return [fold $tables [llength $loads]]
}

# the data slews of the setup and hold tables: the first, the middle
# and the one before the last of the grid
proc char::constraint_slews {} {
    set slews $cells::slews
    return [list [lindex $slews 0] [lindex $slews [expr {[llength $slews] / 2}]] [lindex $slews end-1]]
}

# The first searches of a latch at one corner, keyed by corner, cell,
# kind, data edge, pulse, enable slew and data slew. Setup runs on the
# narrow and the wide delivered pulse over the corner's enable slews
# and the constraint slews, the capture window on a straight ramp at
# the width slews with data at the first slew of the grid. Hold starts
# once the setups are done (latch_holds).
proc char::latch_searches {corner cell netlist shapes} {
    set searches [dict create]
    set corner_name [dict get $corner name]
    foreach kind {setup} {
        foreach edge {rise fall} {
            foreach pulse {narrow wide} {
                set shape [dict get $shapes $pulse]
                foreach enable_slew [enable_slews $cell $shapes] {
                    foreach data_slew [constraint_slews] {
                        dict set searches [list $corner_name $cell $kind $edge $pulse $enable_slew $data_slew] \
                            [latch_search $corner $cell $netlist $kind $edge $enable_slew $data_slew $shape]
                    }
                }
            }
        }
    }
    set data_slew [lindex $cells::slews 0]
    set ramp [ramp_shape 0.0 1.0]
    foreach edge {rise fall} {
        foreach enable_slew [width_slews] {
            dict set searches [list $corner_name $cell capture $edge ramp $enable_slew $data_slew] \
                [latch_search $corner $cell $netlist capture $edge $enable_slew $data_slew $ramp]
        }
    }
    return $searches
}

# Hold searches of every corner and cell whose setups have all been
# bisected and confirmed and that has none yet. A hold's data first
# moves to the level it captures at the setup that the Liberty will
# hold for that level and pair of slews, because a later arrival
# leaves SB or RB less precharged and the latch slower to let go of
# the old level. Each hold takes the early-data times of the setup
# search on its own pulse as its reference.
proc char::latch_holds {searches} {
    set setups [dict create]
    set started [dict create]
    dict for {key search} $searches {
        lassign $key corner_name cell kind
        if {$kind eq "hold"} {
            dict set started $corner_name $cell 1
        } elseif {$kind eq "setup"} {
            dict lappend setups [list $corner_name $cell] $key
        }
    }
    dict for {pair keys} $setups {
        lassign $pair corner_name cell
        if {[dict exists $started $corner_name $cell]} {
            continue
        }
        if {[llength [lmap key $keys {if {[latch_done [dict get $searches $key]]} continue; set key}]] > 0} {
            continue
        }
        foreach key $keys {
            lassign $key - - - edge pulse enable_slew data_slew
            set setup [dict get $searches $key]
            set arrive [latch_written $setup]
            foreach other {narrow wide} {
                set arrive [expr {max($arrive, [latch_written [dict get $searches [lreplace $key 4 4 $other]]])}]
            }
            set return [expr {$edge eq "rise" ? "fall" : "rise"}]
            set hold [latch_search [dict get $setup corner] $cell [dict get $setup netlist] hold $return \
                          $enable_slew $data_slew [dict get $setup shape] $arrive [dict get $setup reference]]
            dict set searches [list $corner_name $cell hold $return $pulse $enable_slew $data_slew] $hold
        }
    }
    return $searches
}

# A search of one kind for one data edge and pair of slews (ns) on a
# pulse shape, scaled so that its fall takes the enable slew, with its
# bracket in ns. Setup is the time from the data's 50 % point to the
# enable's falling 50 % point. It is searched from data that comes
# margin after the enable has settled high (failing) to data set the
# deck's lead before the enable starts to rise (passing). Hold is the
# time from the enable's falling 50 % point to the data's return, with
# data set arrive ns before that fall, judged against the early-data
# times (s) of the setup search as its reference. It is searched from
# a return at the enable's rising 50 % point, or a data ramp and 10 ps
# after the arrival if that is later (failing), to one that starts
# margin after the enable has come back to rest (passing). Data set at
# the setup can leave the output short of its rail well after the
# enable rests, so the top also waits margin past the latest time at
# which the output may still reach its rail. The capture window is the
# enable's 50 % width. A pulse narrower than its own edges never
# peaks, so the bottom of that bracket is raised to 10 ps above them.
proc char::latch_search {corner cell netlist kind edge enable_slew data_slew shape {arrive ""} {reference ""}} {
    variable margin
    variable setup_bound
    variable bound_floor
    set lead [expr {$deck::lead * 1e9}]
    set description [cells::get $cell]
    if {$edge ni {rise fall}} {
        error "latch_search: edge '$edge' is not rise or fall"
    }
    set scale [expr {$enable_slew / [dict get $shape slew]}]
    lassign [lmap time [shape_extent $shape] {expr {$time * $scale}}] before_rise after_rise before_fall after_fall
    set data_ramp [expr {$data_slew / 0.6}]
    set width [dict get $shape width]
    switch -- $kind {
        setup {
            set low [expr {$width - $after_rise - $margin}]
            set high [expr {$width + $before_rise + $data_ramp / 2.0 + $lead}]
        }
        hold {
            if {![string is double -strict $arrive] || [llength $reference] != 2
                || ![string is double -strict [lindex $reference 1]]} {
                error "latch_search: a hold search needs the data's arrival and the setup's early-data times"
            }
            set full [expr {((1 + $setup_bound) * [lindex $reference 1] + $bound_floor) * 1e9 - $width}]
            set low [expr {max(-$width, $data_ramp + 0.01 - $arrive)}]
            set high [expr {max($after_fall, $full) + $data_ramp / 2.0 + $margin}]
        }
        capture {
            lassign [dict get $description widths] low high
            set low [expr {max($low, $after_rise + $before_fall + 0.01)}]
        }
        default {
            error "latch_search: kind '$kind' is not setup, hold or capture"
        }
    }
    return [dict create corner $corner cell $cell netlist $netlist kind $kind edge $edge \
                enable_slew $enable_slew data_slew $data_slew shape $shape scale $scale \
                arrive $arrive reference $reference low $low high $high step 0 \
                confirm [expr {$kind eq "capture" ? "none" : ""}] confirmed "" back 0]
}

# The level that a search's pulse captures. The edge of a hold search
# is the data's return, so it captures the other level.
proc char::latch_level {search} {
    set rising [expr {[dict get $search edge] eq "rise"}]
    return [expr {[dict get $search kind] eq "hold" ? !$rising : $rising}]
}

# The values (ns) that a search tries next: its bisection, then the
# entry under confirmation, if any
proc char::latch_values {search} {
    if {![latch_bisected $search]} {
        return [bisection $search]
    }
    if {[dict get $search confirm] eq "running"} {
        return [list [dict get $search confirmed]]
    }
    return {}
}

proc char::latch_floored {search} {
    return [expr {[dict exists $search floor] && [dict get $search floor]}]
}

proc char::latch_bisected {search} {
    variable latch_steps
    return [expr {[dict get $search step] > $latch_steps}]
}

proc char::latch_confirming {search} {
    return [expr {[latch_bisected $search] && [dict get $search confirm] eq "running"}]
}

proc char::latch_done {search} {
    return [expr {[latch_bisected $search] && [dict get $search confirm] in {none passed}}]
}

# the value (ns) that a finished search gives its entry
proc char::latch_written {search} {
    if {[dict get $search confirm] eq "passed"} {
        return [dict get $search confirmed]
    }
    return [dict get $search high]
}

# Confirmations of the setup and hold entries whose searches on both
# pulses have been bisected. An entry is confirmed on the pulse that
# set it, at first at its bisected value, and the other pulse's search
# is finished as it stands.
proc char::latch_confirms {searches} {
    dict for {key search} $searches {
        lassign $key - - kind - pulse
        if {$kind eq "capture" || [dict get $search confirm] ne "" || ![latch_bisected $search]} {
            continue
        }
        set other [lreplace $key 4 4 [expr {$pulse eq "narrow" ? "wide" : "narrow"}]]
        if {[dict exists $searches $other]} {
            set partner [dict get $searches $other]
            if {![latch_bisected $partner]} {
                continue
            }
            set high [dict get $search high]
            set sets [expr {$pulse eq "narrow" ? $high >= [dict get $partner high] : $high > [dict get $partner high]}]
        } else {
            set sets 1
        }
        if {$sets} {
            dict set searches $key [dict replace $search confirm running confirmed [dict get $search high] back 0]
        } else {
            dict set searches $key confirm none
        }
    }
    return $searches
}

# The stored level and the data levels, in order, of a search's
# tries. A setup try moves data to the level it captures, a hold try
# moves data there and returns it to the other, and a capture try
# holds data at the level it captures.
proc char::latch_levels {search} {
    set level [latch_level $search]
    set other [expr {!$level}]
    switch -- [dict get $search kind] {
        setup   { return [list $other [list $other $level]] }
        hold    { return [list $other [list $other $level $other]] }
        capture { return [list $other [list $level $level]] }
    }
    error "latch_levels: kind '[dict get $search kind]' is not setup, hold or capture"
}

# The times (s) of one try of a search at a value (ns): the enable's
# 50 % rise and fall, its scale, the data edge (a hold try also has
# the data's arrival, data_set, before its return), the enable's
# return to rest and the stop. Each try starts at the deck's start,
# with the enable's first movement or the data edge, so it spends no
# time before its first edge. Data that a setup try sets early
# reaches its level the deck's lead before the enable starts to rise.
# A bisection try stops enable_settle after its last edge, and a
# confirmation no earlier than confirm_tail after the enable rests.
proc char::latch_try {search value index} {
    variable confirm_tail
    set early [expr {$deck::start * 1e9}]
    set description [cells::get [dict get $search cell]]
    set kind [dict get $search kind]
    set scale [dict get $search scale]
    lassign [lmap time [shape_extent [dict get $search shape]] {expr {$time * $scale}}] \
        before_rise after_rise before_fall after_fall
    set data_ramp [expr {[dict get $search data_slew] / 0.6}]
    if {$kind eq "capture"} {
        set width $value
    } else {
        set width [dict get $search shape width]
    }

    # data's 50 % point after the enable's falling 50 % point
    switch -- $kind {
        setup   { set offset [expr {-$value}] }
        hold    { set offset $value }
        capture { set offset "" }
    }
    set rise [expr {max($early + $before_rise, $early + $before_fall - $width)}]
    if {$offset ne ""} {
        set rise [expr {max($rise, $early + $data_ramp / 2.0 - $width - $offset)}]
    }
    if {$kind eq "hold"} {
        set arrive [dict get $search arrive]
        set rise [expr {max($rise, $early + $data_ramp / 2.0 - $width + $arrive)}]
    }
    set fall [expr {$rise + $width}]
    set last [expr {$fall + $after_fall}]
    if {$offset ne ""} {
        set data_start [expr {$fall + $offset - $data_ramp / 2.0}]
        set last [expr {max($last, $data_start + $data_ramp)}]
    }
    set rest [expr {$fall + $after_fall}]
    set stop [expr {$last + [dict get $description enable_settle]}]
    if {[latch_confirming $search]} {
        set stop [expr {max($stop, $rest + $confirm_tail)}]
    }
    if {$offset eq ""} {
        set data_start [expr {$stop + 1.0}]
    }

    set try [dict create index $index value [expr {$value * 1e-9}] scale $scale]
    foreach {key time} [list rise $rise fall $fall data_start $data_start data_ramp $data_ramp \
                            rest $rest stop $stop] {
        dict set try $key [expr {$time * 1e-9}]
    }
    if {$kind eq "hold"} {
        dict set try data_set [expr {($fall - $arrive - $data_ramp / 2.0) * 1e-9}]
    }
    return $try
}

# The searches with a try to run, by group: corner, cell, kind, data
# edge and pulse. Every search of a group is at the same step.
proc char::latch_groups {searches} {
    set groups [dict create]
    dict for {key search} $searches {
        if {[llength [latch_values $search]] > 0} {
            dict lappend groups [lrange $key 0 4] $key
        }
    }
    dict for {group keys} $groups {
        set steps [lsort -unique [lmap key $keys {dict get $searches $key step}]]
        if {[llength $steps] > 1} {
            error "char: the searches of [join $group /] are at steps [join $steps {, }]"
        }
    }
    return $groups
}

# A group's run folder at a search step. Confirmation runs follow the
# bisection and are counted from 0 again.
proc char::latch_folder {run group step} {
    variable latch_steps
    lassign $group corner_name cell kind edge pulse
    if {$step > $latch_steps} {
        return [file join $run $corner_name $cell ${kind}_${edge}_${pulse}_confirm_[expr {$step - $latch_steps - 1}]]
    }
    return [file join $run $corner_name $cell ${kind}_${edge}_${pulse}_$step]
}

# One run for the current step of every search of a group, at the
# largest load of the cell's grid.
proc char::latch_job {run group searches keys} {
    set tries {}
    set index 0
    foreach key $keys {
        set search [dict get $searches $key]
        foreach value [latch_values $search] {
            lappend tries [latch_try $search $value $index]
            incr index
        }
    }
    set first [dict get $searches [lindex $keys 0]]
    set corner [dict get $first corner]
    set vdd [dict get $corner vdd]
    set cell [dict get $first cell]
    set description [cells::get $cell]
    set folder [latch_folder $run $group [dict get $first step]]

    # the closed latch's nodes at the levels of its state
    lassign [latch_levels $first] stored data_levels
    set state [list [dict get $description data] [lindex $data_levels 0] [dict get $description enable] 0 \
                   [dict get $description output] $stored]
    set ports [deck::ports [dict get $first netlist] $cell]
    set nodeset {}
    dict for {node function} [dict get $description nodes] {
        lappend nodeset [expr {$node in $ports ? $node : "xdut.$node"}] \
            [expr {[cells::evaluate $function $state] * $vdd}]
    }

    set text [deck::latch_tries cell $cell corner $corner header [spice::header $corner] \
                  netlist [dict get $first netlist] enable [dict get $description enable] \
                  data [dict get $description data] output [dict get $description output] \
                  load [lindex [dict get $description loads] end] \
                  levels [lmap level $data_levels {expr {$level * $vdd}}] \
                  nodeset $nodeset tries $tries shape [dict get $first shape] \
                  title "[lindex $group 2] [expr {[latch_confirming $first] ? "confirmations" : "tries"}],\
                         data edge [lindex $group 3], [lindex $group 4] pulse"]
    return [list [dict get $corner name]/$cell/[file tail $folder] $folder [spice::prepare $folder $text]]
}

proc char::latch_jobs {run searches} {
    set jobs {}
    dict for {group keys} [latch_groups $searches] {
        lappend jobs [latch_job $run $group $searches $keys]
    }
    return $jobs
}

# Every running search moved on by its group's finished run. An
# operating point that has found the other stored level fails, and so
# does a wave that ends before its try's stop.
proc char::latch_step {run searches} {
    variable rail_margin
    dict for {group keys} [latch_groups $searches] {
        set folder [latch_folder $run $group [dict get $searches [lindex $keys 0] step]]
        set rows [spice::results [spice::log $folder]]
        set count 0
        foreach key $keys {
            incr count [llength [latch_values [dict get $searches $key]]]
        }
        if {[llength $rows] != $count} {
            error "$folder: [llength $rows] result lines for $count tries"
        }
        set index 0
        foreach key $keys {
            set search [dict get $searches $key]
            set tries {}
            foreach value [latch_values $search] {
                set row [lindex $rows $index]
                if {[dict get $row name] ne "try" || ![dict exists $row index] || [dict get $row index] != $index
                    || ![dict exists $row value] || abs([dict get $row value] - $value * 1e-9) > 1e-6 * abs($value * 1e-9) + 1e-15} {
                    error "$folder: result line [expr {$index + 1}] is not try $index at $value ns"
                }
                set samples [wave [file join $folder try$index.txt]]
                set stop [dict get [latch_try $search $value $index] stop]
                if {[lindex $samples end 0] < $stop - 1e-12} {
                    error "$folder: try $index ends at [format %.4g [expr {[lindex $samples end 0] * 1e9}]] ns,\
                           before its stop at [format %.4g [expr {$stop * 1e9}]] ns"
                }
                set start [lindex $samples 0 2]
                set stored [expr {[lindex [latch_levels $search] 0] * [dict get $search corner vdd]}]
                if {abs($start - $stored) > $rail_margin * [dict get $search corner vdd]} {
                    error "$folder: try $index starts with the output at [format %g $start] V,\
                           not at the stored level [format %g $stored] V"
                }
                lappend tries $value $samples
                incr index
            }
            dict set searches $key [latch_next $search $folder $tries]
        }
    }
    return $searches
}

# The search moved on by the samples of its tries, {value samples}
# each. The first step runs both ends: the top must pass and the
# bottom must fail. A setup search takes its early-data times from
# the top. A failed confirmation steps the entry back by the search's
# resolution, up to confirm_steps times. A hold or capture search
# whose bottom already passes ends there with floor set, because the
# data ramp or the enable ramp allows no shorter try. Its entry is then
# the bottom, which passes, and a floored entry that fails its
# confirmation has nothing to step back to.
proc char::latch_next {search folder tries} {
    variable confirm_steps
    variable latch_steps
    set where "[dict get $search kind] of data [dict get $search edge] at enable slew\
               [dict get $search enable_slew] ns, data slew [dict get $search data_slew] ns"
    if {[latch_confirming $search]} {
        if {[latch_passes $search [lindex $tries 1]]} {
            dict set search confirm passed
        } elseif {[latch_floored $search]} {
            error "$folder: $where: the entry at the bottom of its search fails with the tail at\
                   [format %.4g [dict get $search confirmed]] ns"
        } elseif {[dict get $search back] >= $confirm_steps} {
            error "$folder: $where: the entry still fails with the tail at [format %.4g [dict get $search confirmed]] ns,\
                   $confirm_steps steps back from [format %.4g [dict get $search high]] ns"
        } else {
            dict incr search back
            dict set search confirmed [expr {[dict get $search confirmed] + [dict get $search high] - [dict get $search low]}]
        }
        dict incr search step
        return $search
    }
    if {[dict get $search step] == 0} {
        lassign $tries low low_samples high high_samples
        if {[dict get $search kind] eq "setup"} {
            lassign [capture_times $high_samples [dict get $search corner vdd] [latch_level $search]] half full stays
            if {!$stays || $half eq ""} {
                error "$folder: $where: the output does not capture data set early"
            }
            dict set search reference [list $half $full]
        }
        if {![latch_passes $search $high_samples]} {
            error "$folder: $where: the top of the search, $high ns, fails"
        }
        if {[latch_passes $search $low_samples]} {
            if {[dict get $search kind] eq "setup"} {
                error "$folder: $where: the bottom of the search, $low ns, already passes"
            }
            dict set search high $low
            dict set search floor 1
            dict set search step [expr {$latch_steps + 1}]
            return $search
        }
    } elseif {[latch_passes $search [lindex $tries 1]]} {
        dict set search high [lindex $tries 0]
    } else {
        dict set search low [lindex $tries 0]
    }
    dict incr search step
    return $search
}

# Whether a try passes. Setup and hold: the output crosses half vdd
# and comes within rail_margin of its rail, each no later than the
# bound over its early-data time (the setup search's on the same
# pulse), and stays there to the end of the run. Capture: the output
# captures.
proc char::latch_passes {search samples} {
    variable setup_bound
    variable bound_floor
    set vdd [dict get $search corner vdd]
    set level [latch_level $search]
    switch -- [dict get $search kind] {
        setup - hold {
            lassign [capture_times $samples $vdd $level] half full stays
            lassign [dict get $search reference] early_half early_full
            return [expr {$stays && $half ne ""
                          && $half <= (1 + $setup_bound) * $early_half + $bound_floor
                          && $full <= (1 + $setup_bound) * $early_full + $bound_floor}]
        }
        capture {
            return [lindex [capture_delay $samples $vdd $level] 0]
        }
    }
    error "latch_passes: kind '[dict get $search kind]' is not setup, hold or capture"
}

# The time at which a column of samples crosses a level in a direction
# (rise or fall), interpolated, at the first or the last such crossing;
# empty if it never does.
proc char::crossing {samples column level direction which} {
    set found ""
    set previous ""
    foreach sample $samples {
        if {$previous ne ""} {
            set before [lindex $previous $column]
            set after [lindex $sample $column]
            if {$direction eq "rise" ? ($before < $level && $after >= $level)
                                     : ($before > $level && $after <= $level)} {
                set time [lindex $previous 0]
                set found [expr {$time + ($level - $before) * ([lindex $sample 0] - $time) / ($after - $before)}]
                if {$which eq "first"} {
                    return $found
                }
            }
        }
        set previous $sample
    }
    return $found
}

# Whether the output (third column) ends within rail_margin of vdd of
# the rail of a level, and if so its delay (s) from the enable's first
# rise through half vdd to its own last crossing of half vdd.
proc char::capture_delay {samples vdd level} {
    variable rail_margin
    set rail [expr {$level ? $vdd : 0.0}]
    set enable [crossing $samples 1 [expr {$vdd / 2.0}] rise first]
    if {$enable eq ""} {
        error "capture_delay: the enable never rises through [expr {$vdd / 2.0}] V"
    }
    set output [crossing $samples 2 [expr {$vdd / 2.0}] [expr {$level ? "rise" : "fall"}] last]
    if {abs([lindex $samples end 2] - $rail) > $rail_margin * $vdd || $output eq ""} {
        return [list 0 ""]
    }
    return [list 1 [expr {$output - $enable}]]
}

# The output's times (s) from the enable's first rise through half
# vdd to its own last crossing of half vdd and to its first arrival
# within rail_margin of vdd of the rail of a level, each empty if it
# never comes, and whether it arrives there and never leaves again.
proc char::capture_times {samples vdd level} {
    variable rail_margin
    set direction [expr {$level ? "rise" : "fall"}]
    set band [expr {$level ? (1 - $rail_margin) * $vdd : $rail_margin * $vdd}]
    set enable [crossing $samples 1 [expr {$vdd / 2.0}] rise first]
    if {$enable eq ""} {
        error "capture_times: the enable never rises through [expr {$vdd / 2.0}] V"
    }
    set half [crossing $samples 2 [expr {$vdd / 2.0}] $direction last]
    set full [crossing $samples 2 $band $direction first]
    if {$full eq ""} {
        return [list [expr {$half eq "" ? "" : $half - $enable}] "" 0]
    }
    set stays 1
    foreach sample $samples {
        set output [lindex $sample 2]
        if {[lindex $sample 0] >= $full && ($level ? $output < $band : $output > $band)} {
            set stays 0
            break
        }
    }
    return [list [expr {$half eq "" ? "" : $half - $enable}] [expr {$full - $enable}] $stays]
}

# Setup and hold by kind, data edge, enable slew and data slew, the
# enable slews, and the capture window, of each corner and cell from
# the finished searches. Each entry is the larger over the narrow and
# the wide pulse, as confirmed, and the window is the passing end of
# its bracket, the longest over both data levels and both enable
# slews.
proc char::latch_results {searches} {
    set results [dict create]
    dict for {key search} $searches {
        lassign $key corner_name cell kind edge pulse enable_slew data_slew
        if {![latch_done $search]} {
            error "char: the $kind search of $cell at $corner_name has not finished"
        }
        set value [latch_written $search]
        if {$kind eq "capture"} {
            set path [list $corner_name $cell width]
        } else {
            set path [list $corner_name $cell $kind $edge $enable_slew $data_slew]
            set slews [expr {[dict exists $results $corner_name $cell enable_slews]
                             ? [dict get $results $corner_name $cell enable_slews] : {}}]
            if {$enable_slew ni $slews} {
                dict set results $corner_name $cell enable_slews [lsort -real [concat $slews $enable_slew]]
            }
        }
        if {![dict exists $results {*}$path] || $value > [dict get $results {*}$path]} {
            dict set results {*}$path $value
        }
    }
    return $results
}

# One line for each setup and hold entry with its result on each
# pulse, the resolution of its search (ns), the larger result, the
# confirmed entry and the number of steps back it took, a count of
# the entries stepped back, and a note for each row of a table that
# is not monotonic in enable slew by more than the resolutions of its
# neighbours. Where the row on each pulse is monotonic and no entry of
# it was stepped back, the note says that the pulse setting the entry
# changes.
proc char::constraint_report {searches} {
    set lines [list [format "%-6s %-12s %-5s %-4s %7s %7s %9s %9s %9s %9s %9s %4s" \
                         corner cell kind edge enable data narrow wide step bisected confirmed back]]
    set rows [dict create]
    set entries [dict create]
    set stepped [dict create]
    foreach key [lsort -dictionary [dict keys $searches]] {
        lassign $key corner_name cell kind edge pulse enable_slew data_slew
        if {$kind eq "capture"} {
            continue
        }
        set search [dict get $searches $key]
        set entry [list $corner_name $cell $kind $edge $data_slew]
        dict set rows $entry $enable_slew $pulse [dict get $search high]
        dict set rows $entry $enable_slew step_$pulse [expr {[dict get $search high] - [dict get $search low]}]
        dict set rows $entry $enable_slew written_$pulse [latch_written $search]
        dict set rows $entry $enable_slew back_$pulse [dict get $search back]
    }
    set notes {}
    dict for {entry points} $rows {
        lassign $entry corner_name cell kind edge data_slew
        set values [dict create]
        set steps {}
        set moved 0
        foreach enable_slew [lsort -real [dict keys $points]] {
            set point [dict get $points $enable_slew]
            foreach pulse {narrow wide} {
                dict lappend values $pulse [dict get $point $pulse]
            }
            set written [expr {max([dict get $point written_narrow], [dict get $point written_wide])}]
            set back [expr {max([dict get $point back_narrow], [dict get $point back_wide])}]
            dict lappend values kept $written
            set step [expr {max([dict get $point step_narrow], [dict get $point step_wide])}]
            lappend steps $step
            set moved [expr {$moved || $back > 0}]
            dict incr entries [list $corner_name $cell $kind]
            dict incr stepped [list $corner_name $cell $kind] [expr {$back > 0}]
            lappend lines [format "%-6s %-12s %-5s %-4s %7.3f %7.3f %9.4f %9.4f %9.4f %9.4f %9.4f %4d" \
                               $corner_name $cell $kind $edge $enable_slew $data_slew \
                               [dict get $point narrow] [dict get $point wide] $step \
                               [expr {max([dict get $point narrow], [dict get $point wide])}] $written $back]
        }
        if {[monotonic [dict get $values kept] $steps]} {
            continue
        }
        set note "note: $corner_name $cell $kind of data $edge at data slew $data_slew ns is not monotonic\
                  in enable slew ([join [lmap value [dict get $values kept] {format %.4f $value}] {, }] ns)"
        if {!$moved && [monotonic [dict get $values narrow] $steps] && [monotonic [dict get $values wide] $steps]} {
            append note ", because the pulse that sets the larger entry changes along the row"
        }
        lappend notes $note
    }
    set totals {}
    dict for {group count} $entries {
        lappend totals "confirmed: [join $group { }], [dict get $stepped $group] of $count entries stepped back"
    }
    return [join [concat $lines $totals $notes] \n]\n
}

# Whether values rise or fall along their list, each step allowed to
# go the other way by up to the resolutions of its two ends
proc char::monotonic {values steps} {
    set up 1
    set down 1
    for {set i 1} {$i < [llength $values]} {incr i} {
        set change [expr {[lindex $values $i] - [lindex $values $i-1]}]
        set slack [expr {[lindex $steps $i] + [lindex $steps $i-1]}]
        if {$change < -$slack} {
            set up 0
        }
        if {$change > $slack} {
            set down 0
        }
    }
    return [expr {$up || $down}]
}

# Liberty pins of a latch at one corner from its two arcs, each
# {grid tables}, and its search results. Input capacitance is taken at
# the middle of each arc's grid, the data pin's with the enable high.
proc char::latch_pins {cell data_arc enable_arc results} {
    set description [cells::get $cell]
    dict with description {}
    set enable_slews [dict get $results enable_slews]
    set data_slews [constraint_slews]

    # inputs
    set inputs [dict create]
    foreach {pin arc} [list $data $data_arc $enable $enable_arc] {
        lassign $arc grid tables
        set middle [lmap axis $grid {expr {[llength $axis] / 2}}]
        set rise [lindex [dict get $tables rise_capacitance] {*}$middle]
        set fall [lindex [dict get $tables fall_capacitance] {*}$middle]
        dict set inputs $pin [dict create name $pin direction input \
                                  capacitance [expr {($rise + $fall) / 2.0}] \
                                  rise_capacitance $rise fall_capacitance $fall \
                                  max_transition [lindex $cells::slews end]]
    }
    dict set inputs $enable clock true
    dict set inputs $enable min_pulse_width_high [dict get $results width]

    # setup and hold of the data against the enable's fall
    set constraints {}
    foreach kind {setup hold} {
        set record [dict create related_pin $enable timing_type ${kind}_falling]
        foreach edge {rise fall} {
            set rows [lmap enable_slew $enable_slews {
                lmap data_slew $data_slews {dict get $results $kind $edge $enable_slew $data_slew}
            }]
            dict set record ${edge}_constraint [dict create index_1 $enable_slews index_2 $data_slews values $rows]
        }
        lappend constraints $record
    }
    dict set inputs $data timing $constraints

    # output arcs and energy
    set timing {}
    set power {}
    foreach {pin arc type} [list $data $data_arc combinational $enable $enable_arc rising_edge] {
        lassign $arc grid tables
        lassign $grid arc_slews arc_loads
        set record [dict create related_pin $pin timing_type $type]
        if {$type eq "combinational"} {
            dict set record timing_sense positive_unate
        }
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            dict set record $name [dict create index_1 $arc_slews index_2 $arc_loads values [dict get $tables $name]]
        }
        lappend timing $record
        set record [dict create related_pin $pin]
        foreach name {rise_power fall_power} {
            dict set record $name [dict create index_1 $arc_slews index_2 $arc_loads values [dict get $tables $name]]
        }
        lappend power $record
    }
    set pin [dict create name $output direction output function IQ \
                 max_capacitance [lindex $loads end] timing $timing power $power]
    return [list [dict get $inputs $data] [dict get $inputs $enable] $pin]
}

# ------------------------------------------------------------------
# grid refinement
# ------------------------------------------------------------------

# Index values to add to an axis where a table bends sharply: the
# middle of the steeper segment at a bend, where the slopes on the two
# sides differ in sign or by more than bend_ratio. A point within
# bend_floor of the chord of its neighbours is no bend, so that
# simulator noise on a flat table adds no points.
proc char::bends {axis rows {along index_1}} {
    variable bend_ratio
    variable bend_floor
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
            set chord [expr {[lindex $line [expr {$i - 1}]] + ($x1 - $x0) * ([lindex $line [expr {$i + 1}]] - [lindex $line [expr {$i - 1}]]) / ($x2 - $x0)}]
            if {$large == 0 || abs([lindex $line $i] - $chord) <= $bend_floor} {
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
proc char::refine {slews loads tables {names {cell_rise cell_fall rise_transition fall_transition}}} {
    set new_slews $slews
    set new_loads $loads
    foreach table $names {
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

    # the pulse that each latch's driver delivers, before its searches
    set shape_jobs {}
    dict for {corner_name corner} $corners {
        foreach cell $names {
            if {[dict get [cells::get $cell] kind] eq "latch"} {
                lappend shape_jobs [shape_job $run $corner $cell $netlists]
            }
        }
    }
    set started [clock milliseconds]
    set seconds [pool::run $shape_jobs]
    set shapes [dict create]
    dict for {corner_name corner} $corners {
        foreach cell $names {
            if {[dict get [cells::get $cell] kind] eq "latch"} {
                set path [file join [shape_folder $run $corner_name $cell] shape.txt]
                dict set shapes $corner_name $cell [shapes [wave $path] [dict get $corner vdd]]
            }
        }
    }

    # first pass on the plain grid, with the ends of each search
    set grids [dict create]
    set searches [dict create]
    set latches [dict create]
    set planned {}
    set jobs {}
    dict for {corner_name corner} $corners {
        foreach cell $names {
            set netlist [file join $netlists $cell.spice]
            if {![file readable $netlist]} {
                error "char: no extracted netlist $netlist (run signoff extract)"
            }
            lappend jobs [leakage_job $run $corner $cell $netlist]
            if {[dict get [cells::get $cell] kind] eq "pulse"} {
                foreach phase {high low} {
                    foreach slew [width_slews] {
                        dict set searches [list $corner_name $cell $phase $slew] \
                            [width_search $corner $cell $netlist $phase $slew]
                    }
                }
            }
            if {[dict get [cells::get $cell] kind] eq "latch"} {
                set latches [dict merge $latches [latch_searches $corner $cell $netlist \
                                                      [dict get $shapes $corner_name $cell]]]
            }
            if {[dict get [cells::get $cell] kind] ni {comb pulse latch}} {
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
    dict for {key search} $searches {
        lappend jobs [width_job $run $search]
    }
    lappend jobs {*}[latch_jobs $run $latches]
    set seconds [dict merge $seconds [pool::run $jobs]]
    set searches [width_step $run $searches]
    set latches [latch_holds [latch_confirms [latch_step $run $latches]]]

    # A second pass where a table bends sharply, with the next halving.
    # It runs only the points added: the new slews at every load, and
    # the first pass's slews at the new loads.
    set measured [dict create]
    set parts [dict create]
    set again {}
    foreach item $planned {
        lassign $item corner cell arc
        set key [arc_key [dict get $corner name] $cell $arc]
        lassign [dict get $grids $key] slews loads
        set tables [tables $run $corner $cell $arc $slews $loads]
        set grid [refine $slews $loads $tables [table_names $arc]]
        if {$grid eq [list $slews $loads]} {
            dict set measured $key [list $grid $tables]
            continue
        }
        dict set grids $key $grid
        lassign $grid all_slews all_loads
        set added_slews [lmap slew $all_slews {if {$slew in $slews} continue; set slew}]
        set added_loads [lmap load $all_loads {if {$load in $loads} continue; set load}]
        set pieces [list [list {} $slews $loads $tables]]
        foreach {part part_slews part_loads} [list slews $added_slews $all_loads loads $slews $added_loads] {
            if {[llength $part_slews] == 0 || [llength $part_loads] == 0} {
                continue
            }
            set job [arc_job $run $corner $cell [file join $netlists $cell.spice] $arc $part_slews $part_loads $part]
            lset job 0 "[lindex $job 0] (bend)"
            lappend again $job
            lappend pieces [list $part $part_slews $part_loads {}]
        }
        dict set parts $key $pieces
        puts "char: [dict get $corner name]/$cell/[file tail [arc_folder $run [dict get $corner name] $cell $arc]]\
              (bend): slews $all_slews, loads $all_loads"
    }
    dict for {key search} $searches {
        if {![width_done $search]} {
            lappend again [width_job $run $search]
        }
    }
    lappend again {*}[latch_jobs $run $latches]
    if {[llength $again] > 0} {
        set seconds [dict merge $seconds [pool::run $again]]
        set searches [width_step $run $searches]
        set latches [latch_holds [latch_confirms [latch_step $run $latches]]]
    }

    # the rest of the halvings, then the confirmations
    while {1} {
        set jobs {}
        dict for {key search} $searches {
            if {![width_done $search]} {
                lappend jobs [width_job $run $search]
            }
        }
        lappend jobs {*}[latch_jobs $run $latches]
        if {[llength $jobs] == 0} {
            break
        }
        set seconds [dict merge $seconds [pool::run $jobs]]
        set searches [width_step $run $searches]
        set latches [latch_holds [latch_confirms [latch_step $run $latches]]]
    }
    set widths [width_worst $searches]
    set constraints [latch_results $latches]
    set report [constraint_report $latches]
    files::write_text [file join $run constraints.txt] $report
    foreach line [split $report \n] {
        if {[string match "note: *" $line] || [string match "confirmed: *" $line]} {
            puts "char: $line"
        }
    }
    foreach item $planned {
        lassign $item corner cell arc
        set key [arc_key [dict get $corner name] $cell $arc]
        if {![dict exists $measured $key]} {
            set pieces {}
            foreach piece [dict get $parts $key] {
                lassign $piece part part_slews part_loads tables
                if {$part ne ""} {
                    set tables [tables $run $corner $cell $arc $part_slews $part_loads $part]
                }
                lappend pieces [list $part_slews $part_loads $tables]
            }
            set tables [assemble {*}[dict get $grids $key] $pieces]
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
            lappend entries [cell_entry $run $corner $cell $lefs $measured $widths $constraints]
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

# the clock slews of the min_pulse_width searches: first and middle
proc char::width_slews {} {
    return [list [lindex $cells::slews 0] \
                [lindex $cells::slews [expr {[llength $cells::slews] / 2}]]]
}

# the longest passing phase over the slews of each corner, cell and phase
proc char::width_worst {searches} {
    set widths [dict create]
    dict for {key search} $searches {
        lassign $key corner_name cell phase
        set width [dict get $search high]
        if {![dict exists $widths $corner_name $cell $phase]
            || $width > [dict get $widths $corner_name $cell $phase]} {
            dict set widths $corner_name $cell $phase $width
        }
    }
    return $widths
}

# every unfinished search moved on by its finished run
proc char::width_step {run searches} {
    dict for {key search} $searches {
        if {![width_done $search]} {
            dict set searches $key [width_next $run $search]
        }
    }
    return $searches
}

# the tables of an arc's run, by the kind of arc
proc char::tables {run corner cell arc slews loads {part ""}} {
    set folder [arc_folder $run [dict get $corner name] $cell $arc $part]
    if {[dict get $arc sense] eq "pulse"} {
        return [pulse_tables $folder $corner $cell $slews $loads]
    }
    if {[dict get $arc sense] eq "latch"} {
        return [latch_tables $folder $corner $cell $slews $loads]
    }
    return [arc_tables $folder $corner $cell $arc $slews $loads]
}

# Tables over a grid of slews and loads from parts that each cover
# some of its points, {slews loads tables} each. Every point must be
# covered.
proc char::assemble {slews loads parts} {
    set values [dict create]
    foreach part $parts {
        lassign $part part_slews part_loads tables
        dict for {name rows} $tables {
            foreach slew $part_slews row $rows {
                foreach load $part_loads value $row {
                    dict set values $name $slew $load $value
                }
            }
        }
    }
    set tables [dict create]
    foreach name [dict keys $values] {
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                if {![dict exists $values $name $slew $load]} {
                    error "assemble: no $name at slew $slew, load $load"
                }
                lappend row [dict get $values $name $slew $load]
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    return $tables
}

# the delay and slew tables that the bend pass reads
proc char::table_names {arc} {
    set names {cell_rise cell_fall rise_transition fall_transition}
    if {[dict get $arc sense] ne "pulse"} {
        return $names
    }
    set edges {}
    foreach type {rising_edge falling_edge} {
        foreach name $names {
            lappend edges $type,$name
        }
    }
    return $edges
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
# are merged by taking the slowest of each entry. A pulse cell also
# takes the shortest clock phases of its width searches, and a latch
# the results of its setup, hold and capture searches.
proc char::cell_entry {run corner cell lefs measured {widths {}} {latches {}}} {
    set corner_name [dict get $corner name]
    set description [cells::get $cell]
    set entry [dict create name $cell area [area [file join $lefs $cell.lef] $cell]]
    dict set entry leakage [leakage_states [file join $run $corner_name $cell leakage] $corner $cell]
    if {[dict get $description kind] eq "tap"} {
        dict set entry dont_use 1
        dict set entry pins {}
        return $entry
    }
    if {[dict get $description kind] eq "pulse"} {
        set arc [lindex [arcs $cell] 0]
        lassign [dict get $measured [arc_key $corner_name $cell $arc]] grid tables
        if {![dict exists $widths $corner_name $cell]} {
            error "char: no min_pulse_width search of $cell at $corner_name"
        }
        dict set entry pins [pulse_pins $cell $tables $grid [dict get $widths $corner_name $cell]]
        return $entry
    }
    if {[dict get $description kind] eq "latch"} {
        set found [dict create]
        foreach arc [arcs $cell] {
            dict set found [dict get $arc sense] [dict get $measured [arc_key $corner_name $cell $arc]]
        }
        if {![dict exists $latches $corner_name $cell]} {
            error "char: no setup, hold and capture searches of $cell at $corner_name"
        }
        dict set entry latch [dict create names {IQ IQN} enable [dict get $description enable] \
                                  data_in [dict get $description data]]
        dict set entry pins [latch_pins $cell [dict get $found positive_unate] [dict get $found latch] \
                                 [dict get $latches $corner_name $cell]]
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

    # outputs: timing and energy tables, none on a constant
    foreach {output function} [dict get $description outputs] {
        if {[cells::constant $function]} {
            lappend pins [dict create name $output direction output \
                              function [cells::evaluate $function {}]]
            continue
        }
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
