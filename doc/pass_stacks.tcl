#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# pass_stacks.tcl : what each PULS pass stack of ag_ndetsaff buys
# ------------------------------------------------------------------

namespace eval stacks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $stacks::root char char.tcl]

namespace eval stacks {
    variable cell ag_ndetsaff

    # latch nodes that the two pass stacks write
    variable latch_nodes {QI QB}

    # PULS to Q at one point of the Liberty grid: this PULS slew (ns)
    # and the largest load of the cell's grid
    variable enable_slew 0.12

    # The node between the two devices of a removed stack keeps its
    # extracted capacitors and nothing else, which ngspice cannot solve
    # at DC. It is tied to the latch node through this resistance
    # (ohm). No DC current can flow in it, and with the few aF of the
    # node its time constant is microseconds, so the node still floats
    # in every transient.
    variable tie 1e12

    # The leakage that removing a stack saves must agree with the power
    # that the stack takes at the extracted cell's own operating point
    # within this share, plus floor pW for states with next to none.
    variable tolerance 0.02
    variable floor 0.02

    # the metered copy must reproduce the extracted cell's power (pW)
    variable same_power 0.01
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

# The subcircuit of a cell as its physical lines and its elements.
# Continuation lines join the line before them. Every MOS element
# (M, or X of a transistor model) is a dict of name, line range,
# drain, gate, source, bulk and model; capacitors and resistors only
# need their two nodes. Anything else inside the subcircuit fails.
proc stacks::parse {text cell} {
    set lines [split $text \n]

    # logical lines as {first last text}
    set logical {}
    set index 0
    foreach line $lines {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $logical] > 0} {
            lassign [lindex $logical end] first - joined
            lset logical end [list $first $index "$joined [string range [string trimleft $line] 1 end]"]
        } else {
            lappend logical [list $index $index $line]
        }
        incr index
    }

    # the cell's subcircuit
    set opening {}
    set closing ""
    foreach item $logical {
        lassign $item first - line
        set tokens [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $tokens 0]]
        if {$word eq ".subckt" && [string equal -nocase [lindex $tokens 1] $cell]} {
            lappend opening $item
        } elseif {$word eq ".ends" && [llength $opening] == 1 && $closing eq ""} {
            set closing $first
        }
    }
    if {[llength $opening] != 1} {
        error "parse: [llength $opening] subcircuits named $cell, not one"
    }
    lassign [lindex $opening 0] start - line
    if {$closing eq ""} {
        error "parse: the subcircuit $cell has no .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} $line] 2 end]

    # its elements
    set devices {}
    set others {}
    set names {}
    foreach item $logical {
        lassign $item first last line
        if {$first <= $start || $first >= $closing} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        set name [lindex $tokens 0]
        set where "parse: line [expr {$first + 1}]"
        if {[string tolower $name] in $names} {
            error "$where: a second element named $name"
        }
        lappend names [string tolower $name]
        set fields {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} {
                break
            }
            lappend fields $token
        }
        switch -- [string tolower [string index $name 0]] {
            m - x {
                if {[llength $fields] != 5} {
                    error "$where: $name has [expr {[llength $fields] - 1}] nodes and a model, not four nodes and a model"
                }
                lassign $fields drain gate source bulk model
                lappend devices [dict create name $name first $first last $last text $line \
                                     drain $drain gate $gate source $source bulk $bulk model $model]
            }
            c - r {
                if {[llength $fields] != 3} {
                    error "$where: $name has [llength $fields] fields, not two nodes and a value"
                }
                lappend others [dict create name $name first $first last $last nodes [lrange $fields 0 1]]
            }
            default {
                error "$where: cannot read '[string trim $line]'"
            }
        }
    }
    return [dict create lines $lines ports $ports devices $devices others $others]
}

proc stacks::same {a b} {
    return [string equal -nocase $a $b]
}

# the channel terminal of a device that is not the given one
proc stacks::other_end {device node} {
    if {[same [dict get $device drain] $node]} {
        return [dict get $device source]
    }
    return [dict get $device drain]
}

proc stacks::on_channel {device node} {
    return [expr {[same [dict get $device drain] $node] || [same [dict get $device source] $node]}]
}

# a count of devices with their names, as "2 devices (MN4, MN5)"
proc stacks::count {devices} {
    set names [lmap device $devices {dict get $device name}]
    if {[llength $names] == 0} {
        return "no device"
    }
    return "[llength $names] devices ([join $names {, }])"
}

# The one device gated by the enable with a channel terminal on a node,
# other than a device of that name, and the node at its far terminal
proc stacks::next_device {devices enable node skip single plural} {
    set found [lmap device $devices {
        if {[dict get $device name] eq $skip} continue
        if {![same [dict get $device gate] $enable] || ![on_channel $device $node]} continue
        set device
    }]
    if {[llength $found] != 1} {
        error "find: [count $found] gated by $enable [expr {[llength $found] < 2 ? $single : $plural}], not one"
    }
    set device [lindex $found 0]
    set far [other_end $device $node]
    if {[same $far $node]} {
        error "find: [dict get $device name] has both channel terminals on $node"
    }
    return [list $device $far]
}

# The pass stack into a latch node: the one device gated by the enable
# with a channel terminal on the node, and the one other device gated
# by the enable on that device's far terminal, which no third device
# reaches. Returns the two devices (node side first), the node between
# them and the node that the stack carries into the latch.
proc stacks::find {parsed enable node} {
    set devices [dict get $parsed devices]
    lassign [next_device $devices $enable $node "" "has a channel terminal on $node" \
                 "have a channel terminal on $node"] outer middle
    lassign [next_device $devices $enable $middle [dict get $outer name] \
                 "follows [dict get $outer name] on $middle" "follow [dict get $outer name] on $middle"] inner data

    foreach device $devices {
        if {[dict get $device name] in [list [dict get $outer name] [dict get $inner name]]} {
            continue
        }
        foreach terminal {drain gate source bulk} {
            if {[same [dict get $device $terminal] $middle]} {
                error "find: $middle between [dict get $outer name] and [dict get $inner name]\
                       also reaches [dict get $device name], so they are not a stack of two"
            }
        }
    }
    if {[lsearch -exact -nocase [dict get $parsed ports] $middle] >= 0} {
        error "find: $middle between [dict get $outer name] and [dict get $inner name] is a port"
    }
    return [dict create devices [list $outer $inner] middle $middle data $data]
}

# An element name that no line of the subcircuit uses yet
proc stacks::free_name {parsed name} {
    set used [concat [lmap device [dict get $parsed devices] {dict get $device name}] \
                  [lmap other [dict get $parsed others] {dict get $other name}]]
    if {[lsearch -exact -nocase $used $name] >= 0} {
        error "free_name: the subcircuit already has an element $name"
    }
    return $name
}

# The netlist without the pass stack into a node. Every other line is
# kept as it is. Where the node between the two devices still carries
# parasitic capacitors, one resistor that ties it to the latch node
# takes the first removed line's place.
proc stacks::without {text cell enable node} {
    variable tie
    set parsed [parse $text $cell]
    set stack [find $parsed $enable $node]
    set removed {}
    foreach device [dict get $stack devices] {
        for {set i [dict get $device first]} {$i <= [dict get $device last]} {incr i} {
            lappend removed $i
        }
    }
    set middle [dict get $stack middle]
    set latch [expr {[same [dict get [lindex [dict get $stack devices] 0] drain] $node]
                     ? [dict get [lindex [dict get $stack devices] 0] drain]
                     : [dict get [lindex [dict get $stack devices] 0] source]}]
    set orphan 0
    foreach other [dict get $parsed others] {
        if {[lsearch -exact -nocase [dict get $other nodes] $middle] >= 0} {
            set orphan 1
        }
    }

    set kept {}
    set index 0
    set first [lindex [lsort -integer $removed] 0]
    foreach line [dict get $parsed lines] {
        if {$index == $first && $orphan} {
            lappend kept "[free_name $parsed Rtie_$middle] $middle $latch $tie"
        }
        if {$index ni $removed} {
            lappend kept $line
        }
        incr index
    }
    return [join $kept \n]
}

# The netlist with a 0 V source between each stack and the two nodes it
# joins, each source positive from the node into the stack. Returns the
# text and, for each latch node, the source and node names of its
# latch side and its data side.
proc stacks::metered {text cell enable nodes} {
    set parsed [parse $text $cell]
    set lines [dict get $parsed lines]
    set replace [dict create]
    set meters {}
    foreach node $nodes {
        set stack [find $parsed $enable $node]
        lassign [dict get $stack devices] outer inner
        foreach device [list $outer $inner] {
            if {![same [dict get $device bulk] VSS]} {
                error "metered: the bulk of [dict get $device name] is [dict get $device bulk], not VSS,\
                       so the power at the stack's two ends is not all it takes"
            }
        }
        set entry [dict create]
        foreach side {latch data} device [list $outer $inner] from [list $node [dict get $stack data]] {
            set source [free_name $parsed Vmeter_${node}_$side]
            set inside meter_${node}_$side
            foreach key {drain source} {
                if {[same [dict get $device $key] $from]} {
                    set from [dict get $device $key]
                    dict set device $key $inside
                    break
                }
            }
            set params [lrange [regexp -all -inline {\S+} [dict get $device text]] 6 end]
            dict set replace [dict get $device first] [list [dict get $device last] \
                [join [concat [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
                                   [dict get $device source] [dict get $device bulk] [dict get $device model]] \
                           $params]] \
                "$source $from $inside 0"]
            dict set entry $side [dict create source $source node $from]
        }
        dict set meters $node $entry
    }

    set written {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[dict exists $replace $i]} {
            lassign [dict get $replace $i] last device source
            lappend written $device $source
            set i $last
        } else {
            lappend written [lindex $lines $i]
        }
    }
    return [list [join $written \n] $meters]
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

# a job renamed under its netlist, so names stay unique in the pool
proc stacks::named {key job} {
    lset job 0 "$key/[lindex $job 0]"
    return $job
}

# the characteriser's enable arc of the cell
proc stacks::arc {cell} {
    foreach arc [char::arcs $cell] {
        if {[dict get $arc sense] eq "latch"} {
            return $arc
        }
    }
    error "arc: $cell has no enable arc"
}

proc stacks::largest_load {cell} {
    return [lindex [dict get [cells::get $cell] loads] end]
}

# The capture searches of one netlist at one corner: each data level
# at each PULS ramp that the characteriser searches for min_pulse_width
proc stacks::captures {corner cell netlist} {
    set searches [dict create]
    set data_slew [lindex $cells::slews 0]
    foreach edge {rise fall} {
        foreach enable_slew [char::width_slews] {
            dict set searches [list [dict get $corner name] $cell capture $edge ramp $enable_slew $data_slew] \
                [char::latch_search $corner $cell $netlist capture $edge $enable_slew $data_slew \
                     [char::ramp_shape 0.0 1.0]]
        }
    }
    return $searches
}

# The leakage states of the characteriser, settled as it settles them,
# with an operating point deck that also prints the voltage and the
# current of every meter source, one meterN line for each state.
proc stacks::meter_job {run corner cell netlist meters} {
    lassign [char::leakage_plan $cell] states nodes
    lassign [char::latch_states $cell $states] inputs waves
    set header [spice::header $corner]
    set folder [file join $run [dict get $corner name]]
    set ports [deck::ports $netlist $cell]
    set settle [spice::prepare $folder [deck::leakage_settle $cell $corner $header $netlist $inputs $waves] settle]

    set lines {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        set fields {}
        set number 0
        dict for {node entry} $meters {
            foreach side {latch data} {
                set source [dict get $entry $side source]
                set probe [dict get $entry $side node]
                set probe [expr {[lsearch -exact -nocase $ports $probe] >= 0
                                 ? "xstate$index.$probe" : "xstate$index.xdut.$probe"}]
                lappend lines "let volts_${number}_${side}_$index = v($probe)"
                lappend lines "let amps_${number}_${side}_$index = i(v.xstate$index.xdut.[string tolower $source])"
                append fields " volts_${number}_$side=\$&volts_${number}_${side}_$index"
                append fields " amps_${number}_$side=\$&amps_${number}_${side}_$index"
            }
            incr number
        }
        lappend lines "echo \"result meter$index$fields\""
    }
    set text [deck::leakage_op $cell $corner $header $netlist $inputs $nodes]
    set text [string map [list "\n.endc\n" "\n[join $lines \n]\n.endc\n"] $text]
    set op [spice::prepare $folder $text]
    set nodeset {sed -e 's/^\.ic /.nodeset /' nodes.txt > nodeset.txt}
    return [list meters/[dict get $corner name]/$cell/leakage $folder "$settle && $nodeset && $op"]
}

# Power (pW) of each state of a metered run, and the power that each
# stack takes, the sum of voltage times current into it at both ends.
# The gate and the bulk of every stack device sit at 0 V in a state
# with the enable low, so they take no power.
proc stacks::meter_results {folder nodes} {
    set rows [spice::results [spice::log $folder]]
    set powers {}
    set stacks {}
    foreach row $rows {
        if {[regexp {^state(\d+)$} [dict get $row name] -> index]} {
            lappend powers [expr {[dict get $row power] * 1e12}]
        } elseif {[regexp {^meter(\d+)$} [dict get $row name] -> index]} {
            set taken {}
            for {set number 0} {$number < [llength $nodes]} {incr number} {
                set power 0.0
                foreach side {latch data} {
                    foreach key [list volts_${number}_$side amps_${number}_$side] {
                        if {![dict exists $row $key]} {
                            error "$folder: meter$index has no $key"
                        }
                    }
                    set power [expr {$power + [dict get $row volts_${number}_$side] * [dict get $row amps_${number}_$side]}]
                }
                lappend taken [expr {$power * 1e12}]
            }
            lappend stacks $taken
        }
    }
    if {[llength $powers] == 0 || [llength $powers] != [llength $stacks]} {
        error "$folder: [llength $powers] state lines and [llength $stacks] meter lines"
    }
    return [list $powers $stacks]
}

# Each capture search runs alone in a folder of its netlist and PULS
# ramp, keyed by the netlist's key and the characteriser's own key.
proc stacks::search_folder {run key} {
    return [file join $run [lindex $key 0] ramp_[lindex $key 6]]
}

proc stacks::search_jobs {run searches} {
    set jobs {}
    dict for {key search} $searches {
        if {[char::latch_done $search]} {
            continue
        }
        foreach job [char::latch_jobs [search_folder $run $key] [dict create [lrange $key 1 end] $search]] {
            lappend jobs [named [lindex $key 0]/ramp_[lindex $key 6] $job]
        }
    }
    return $jobs
}

# Every running search moved on by its finished run. A search whose
# bottom already captures ends there with floor set, as the
# characteriser ends it: the window is at most its bottom, the
# narrowest pulse that its ramps allow.
proc stacks::search_step {run searches} {
    dict for {key search} $searches {
        if {[char::latch_done $search]} {
            continue
        }
        set inner [lrange $key 1 end]
        set found [char::latch_step [search_folder $run $key] [dict create $inner $search]]
        dict set searches $key [dict get $found $inner]
    }
    return $searches
}

# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

# PULS to Q rise and fall (ps) of a finished enable arc run, read as
# the characteriser reads them, and the levels that are not settled
# (within char::settled of vdd of their rail) before each edge, as
# {time volts rail}. The characteriser refuses such a run; the study
# reports it, because a missing stack can leave the output short of
# its rail.
proc stacks::delays {folder corner cell} {
    variable enable_slew
    set vdd [dict get $corner vdd]
    lassign [char::grid_points $folder [list $enable_slew] [list [largest_load $cell]]] - - row
    set unsettled {}
    foreach {time rail} [list t1 0 t2 $vdd t3 $vdd t4 0] {
        set level [dict get $row level_$time]
        if {abs($level - $rail) > $char::settled * $vdd} {
            lappend unsettled [list $time $level $rail]
        }
    }
    set values [char::point_values $row $vdd [expr {[largest_load $cell] * 1e-12}] rise {t1 t2 t3 t4}]
    return [list [expr {[dict get $values cell_rise] * 1000}] [expr {[dict get $values cell_fall] * 1000}] $unsettled]
}

# The capture window (ps) of each data level, the longer over both
# ramps, each as {value bound}, where bound is 1 if the value is the
# floor of a search that captured at its bottom. Also the coarsest
# resolution of the searches that were bisected.
proc stacks::windows {searches} {
    set found [dict create rise {0.0 0} fall {0.0 0}]
    set resolution 0.0
    dict for {key search} $searches {
        if {![char::latch_done $search]} {
            error "windows: the capture search $key has not finished"
        }
        set edge [lindex $key end-3]
        set value [expr {[dict get $search high] * 1000}]
        set bound [char::latch_floored $search]
        if {$value > [lindex [dict get $found $edge] 0]} {
            dict set found $edge [list $value $bound]
        }
        if {!$bound} {
            set resolution [expr {max($resolution, ([dict get $search high] - [dict get $search low]) * 1000)}]
        }
    }
    return [list [dict get $found rise] [dict get $found fall] $resolution]
}

# The states with the enable low from the characteriser's plan, as
# {index data stored}, those with data not equal to the stored level
# first
proc stacks::standby {cell} {
    set description [cells::get $cell]
    lassign [char::leakage_plan $cell] states
    set differ {}
    set equal {}
    set index 0
    foreach state $states {
        if {![dict get $state [dict get $description enable]]} {
            set data [dict get $state [dict get $description data]]
            set stored [dict get $state [dict get $description output]]
            lappend [expr {$data != $stored ? "differ" : "equal"}] [list $index $data $stored]
        }
        incr index
    }
    return [concat $differ $equal]
}

# Whether the leakage that removing a stack saves agrees with the
# power the stack takes, both in pW. A saving of the other sign, or
# of twice or half the power, fails.
proc stacks::agree {saved taken} {
    variable tolerance
    variable floor
    return [expr {abs($saved - $taken) <= $tolerance * abs($taken) + $floor}]
}

# ------------------------------------------------------------------
# text
# ------------------------------------------------------------------

# A table with aligned columns, its first column (or columns) text and
# the others numbers set to the right.
proc stacks::markdown {headings rows {text_columns 2}} {
    set widths [lmap heading $headings {string length $heading}]
    foreach row $rows {
        if {[llength $row] != [llength $headings]} {
            error "markdown: a row of [llength $row] cells under [llength $headings] headings"
        }
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set lines {}
    lappend lines "| [join [lmap heading $headings width $widths {format %-*s $width $heading}] { | }] |"
    set rules {}
    set column 0
    foreach width $widths {
        lappend rules [expr {$column < $text_columns ? [string repeat - [expr {$width + 2}]]
                                                     : "[string repeat - [expr {$width + 1}]]:"}]
        incr column
    }
    lappend lines "|[join $rules |]|"
    foreach row $rows {
        set cells {}
        set column 0
        foreach cell $row width $widths {
            lappend cells [format [expr {$column < $text_columns ? "%-*s" : "%*s"}] $width $cell]
            incr column
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc stacks::window_text {window} {
    lassign $window value bound
    return [expr {$bound ? "\u2264 [format %.1f $value]" : [format %.1f $value]}]
}

# The study as text. Figures is a dict keyed by netlist label and
# corner, each holding rise, fall, capture_rise, capture_fall and
# leakage (pW by state index); checks is a list of
# {corner node state saved taken}.
proc stacks::report {setup figures checks} {
    variable cell
    dict with setup {}
    set description [cells::get $cell]
    set data [dict get $description data]
    set output [dict get $description output]

    set lines {}
    lappend lines "Generated by doc/pass_stacks.tcl (make pass-stacks) from $source (ag_ndetsaff as written\
                   by signoff extract, latch nodes\
                   [join $nodes { and }]) and from two copies written from it: $without_first, without the\
                   pass stack into [lindex $nodes 0], and $without_second, without the pass stack into\
                   [lindex $nodes 1]."
    lappend lines ""
    lappend lines "Each copy drops the two PULS-gated nMOS of one stack ($removed) and keeps every parasitic\
                   capacitor of the extraction. The node between the two removed devices is tied to the\
                   latch node through [format %g [expr {$stacks::tie / 1e12}]] T\u03a9, so that ngspice can solve it at DC."
    lappend lines ""

    # timing
    lappend lines "The table below gives PULS to $output at a PULS slew of $enable_slew ns with $output\
                   at [format %g [expr {$load * 1000}]] fF, and the capture window, the shortest PULS high\
                   time (50 % to 50 %) at which D still reaches $output, as the characteriser searches\
                   min_pulse_width_high on PULS. Each window is the longer over straight PULS ramps of\
                   [join [char::width_slews] { and }] ns, to within [format %.1f $resolution] ps."
    lappend lines ""
    set rows {}
    set bounded 0
    foreach key [dict keys $figures] {
        lassign $key label corner
        set entry [dict get $figures $key]
        lappend rows [list $label $corner \
            [format %.1f [dict get $entry rise]] [format %.1f [dict get $entry fall]] \
            [window_text [dict get $entry capture_rise]] [window_text [dict get $entry capture_fall]]]
        if {[lindex [dict get $entry capture_rise] 1] || [lindex [dict get $entry capture_fall] 1]} {
            set bounded 1
        }
    }
    lappend lines [markdown [list netlist corner "PULS to $output rise (ps)" "PULS to $output fall (ps)" \
                                 "capture window, $data high (ps)" "capture window, $data low (ps)"] $rows]
    lappend lines ""
    dict for {key entry} $figures {
        lassign $key label corner
        foreach item [dict get $entry unsettled] {
            lassign $item time level rail
            set settle [format %g [dict get $description enable_settle]]
            switch -- $time {
                t1 { set when "before PULS rose" }
                t2 { set when "before PULS fell" }
                t3 { set when "before PULS rose again" }
                t4 { set when "$settle ns after PULS rose again, with PULS still high" }
            }
            lappend lines "In the PULS to $output run $label at $corner, $output lay\
                           [format %.1f [expr {abs($level - $rail) * 1000}]] mV from its rail $when, where the\
                           characteriser asks for [format %g [expr {$char::settled * 100}]] % of vdd\
                           ([format %.1f [expr {$char::settled * [dict get $vdds $corner] * 1000}]] mV) and\
                           refuses the run."
            lappend lines ""
        }
    }
    if {$bounded} {
        lappend lines "A window marked \u2264 already captured at the bottom of its search, the narrowest\
                       pulse that the search tries on that ramp (10 ps over the ramp's own rise and fall), so\
                       the window is at most that."
        lappend lines ""
    }

    # leakage
    set standby [standby $cell]
    lappend lines "The table below gives the leakage of the four states with PULS low, in pW, each settled\
                   and checked as the characteriser does. The first two have $data not equal to $output."
    lappend lines ""
    set headings [list netlist corner]
    foreach item $standby {
        lassign $item - level stored
        lappend headings "$data $level, $output $stored (pW)"
    }
    set rows {}
    foreach key [dict keys $figures] {
        set row $key
        foreach item $standby {
            lappend row [format %.2f [lindex [dict get $figures $key leakage] [lindex $item 0]]]
        }
        lappend rows $row
    }
    lappend lines [markdown $headings $rows]
    lappend lines ""

    # check
    lappend lines "The table below checks the leakage figures against a second run. A copy of the extracted\
                   cell with a 0 V source at each end of both stacks gives, at its own operating point of each\
                   state, the power that a stack takes (voltage times current into it at both ends). The\
                   leakage saved by removing the stack must agree with it within\
                   [format %g [expr {$stacks::tolerance * 100}]] % plus [format %g $stacks::floor] pW."
    lappend lines ""
    set rows {}
    foreach check $checks {
        lassign $check corner node index saved taken
        foreach item $standby {
            if {[lindex $item 0] == $index} {
                set state "$data [lindex $item 1], $output [lindex $item 2]"
            }
        }
        lappend rows [list $corner "into $node" $state [format %.3f $saved] [format %.3f $taken]]
    }
    lappend lines [markdown {corner stack state "leakage saved (pW)" "power in the stack (pW)"} $rows 3]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# study
# ------------------------------------------------------------------

# a path relative to the repository where it lies inside it
proc stacks::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc stacks::study {options} {
    variable cell
    variable enable_slew
    variable same_power
    set corners [spice::corners]
    set nodes [dict get $options nodes]
    set run [file normalize [dict get $options run]]
    set source [file normalize [dict get $options netlist]]
    if {[llength $nodes] != 2} {
        error "-nodes '$nodes' names [llength $nodes] latch nodes, not two"
    }
    set description [cells::get $cell]
    set enable [dict get $description enable]
    set text [files::read_text $source pass_stacks]
    file delete -force $run

    # netlists
    set netlists [dict create extracted $source]
    set labels [dict create extracted extracted]
    set removed {}
    foreach node $nodes {
        set path [file join $run ${cell}_without_$node.spice]
        files::write_text $path [without $text $cell $enable $node]
        dict set netlists without_$node $path
        dict set labels without_$node "without $node stack"
        set stack [find [parse $text $cell] $enable $node]
        lappend removed "[join [lmap device [dict get $stack devices] {dict get $device name}] { and }] into $node"
    }
    lassign [metered $text $cell $enable $nodes] meter_text meters
    set meter_netlist [file join $run ${cell}_meters.spice]
    files::write_text $meter_netlist $meter_text

    # first runs: the enable arc, leakage and both ends of each search
    set started [clock milliseconds]
    set jobs {}
    set searches [dict create]
    dict for {key netlist} $netlists {
        set folder [file join $run $key]
        dict for {corner_name corner} $corners {
            lappend jobs [named $key [char::arc_job $folder $corner $cell $netlist [arc $cell] \
                                          [list $enable_slew] [list [largest_load $cell]]]]
            lappend jobs [named $key [char::leakage_job $folder $corner $cell $netlist]]
            dict for {search_key search} [captures $corner $cell $netlist] {
                dict set searches [list $key {*}$search_key] $search
            }
        }
    }
    dict for {corner_name corner} $corners {
        lappend jobs [meter_job [file join $run meters] $corner $cell $meter_netlist $meters]
    }
    lappend jobs {*}[search_jobs $run $searches]

    # the searches run their halvings
    set seconds [dict create]
    while {[llength $jobs] > 0} {
        set seconds [dict merge $seconds [pool::run $jobs]]
        set searches [search_step $run $searches]
        set jobs [search_jobs $run $searches]
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    # figures
    set figures [dict create]
    set resolution 0.0
    dict for {key netlist} $netlists {
        set folder [file join $run $key]
        dict for {corner_name corner} $corners {
            set arc_folder [char::arc_folder $folder $corner_name $cell [arc $cell]]
            lassign [delays $arc_folder $corner $cell] rise fall unsettled
            set found [dict filter $searches script {search_key -} {
                expr {[lindex $search_key 0] eq $key && [lindex $search_key 1] eq $corner_name}
            }]
            lassign [windows $found] capture_rise capture_fall step
            set resolution [expr {max($resolution, $step)}]
            set leakage [lmap state [char::leakage_states [file join $folder $corner_name $cell leakage] $corner $cell] {
                lindex $state 1
            }]
            dict set figures [list [dict get $labels $key] $corner_name] \
                [dict create rise $rise fall $fall unsettled $unsettled capture_rise $capture_rise capture_fall $capture_fall leakage $leakage]
        }
    }

    # second run: the power in each stack against the leakage saved
    set checks {}
    set failures {}
    dict for {corner_name corner} $corners {
        lassign [meter_results [file join $run meters $corner_name] $nodes] powers taken
        set full [dict get $figures [list extracted $corner_name] leakage]
        foreach item [standby $cell] {
            set index [lindex $item 0]
            set power [lindex $powers $index]
            if {abs($power - [lindex $full $index]) > $same_power} {
                lappend failures "$corner_name: the metered copy leaks [format %.4f $power] pW in state $index,\
                                  the extracted cell [format %.4f [lindex $full $index]] pW"
            }
            set number 0
            foreach node $nodes {
                set without [dict get $figures [list [dict get $labels without_$node] $corner_name] leakage]
                set saved [expr {[lindex $full $index] - [lindex $without $index]}]
                set power [lindex $taken $index $number]
                lappend checks [list $corner_name $node $index $saved $power]
                if {![agree $saved $power]} {
                    lappend failures "$corner_name: removing the stack into $node saves [format %.3f $saved] pW\
                                      in state $index, where the stack takes [format %.3f $power] pW"
                }
                incr number
            }
        }
    }

    set setup [dict create source [shown $source] nodes $nodes \
                   without_first [shown [dict get $netlists without_[lindex $nodes 0]]] \
                   without_second [shown [dict get $netlists without_[lindex $nodes 1]]] \
                   removed [join $removed {, }] enable_slew $enable_slew load [largest_load $cell] \
                   resolution $resolution vdds [dict map {name corner} $corners {dict get $corner vdd}]]
    set text [report $setup $figures $checks]
    if {[llength $failures] > 0} {
        fconfigure stdout -encoding utf-8
        puts -nonewline $text
        error "the leakage check fails:\n[join $failures \n]"
    }

    set times ""
    dict for {name time} $seconds {
        append times [format "%-48s %6.2f s\n" $name $time]
    }
    append times [format "%-48s %6.2f s on %d job slots\n" wall $wall [pool::slots]]
    files::write_text [file join $run times.txt] $times
    files::write_text [dict get $options out] $text utf-8
    puts "pass_stacks: [dict size $seconds] runs in $wall s on [pool::slots] job slots; wrote [dict get $options out]"
}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create \
        netlist [file join $stacks::root build extracted ag_ndetsaff.spice] \
        nodes   $stacks::latch_nodes \
        run     [file join $stacks::root build pass_stacks] \
        out     [file join $stacks::root doc pass_stacks.txt]]
    if {[llength $argv] % 2} {
        puts stderr "usage: pass_stacks.tcl ?-netlist PATH? ?-nodes \"QI QB\"? ?-run FOLDER? ?-out PATH?"
        exit 2
    }
    foreach {flag value} $argv {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $key]} {
            puts stderr "pass_stacks: unknown option $flag"
            exit 2
        }
        dict set options $key $value
    }
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    if {[catch {stacks::study $options} message]} {
        puts stderr "pass_stacks: $message"
        exit 1
    }
}
