#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# kit_table.tcl : README table of agtile cells beside kit cells
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char liberty.tcl]

namespace eval kit_table {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # agtile cell, kit cells, loads (fF)
    # A pair without loads gets area and leakage only, summed over its kit cells.
    variable pairs {
        {ag_inv_1      sg13g2_inv_1                 {5 20}}
        {ag_inv_2      sg13g2_inv_2                 {5 20}}
        {ag_inv_4      sg13g2_inv_4                 {5 20}}
        {ag_buf_4      sg13g2_buf_4                 {5 20}}
        {ag_clkbuf_4   sg13g2_buf_4                 {5 20}}
        {ag_clkbuf_16  sg13g2_buf_16                {20 200}}
        {ag_tiehl      {sg13g2_tiehi sg13g2_tielo}  {}}
    }

    # input slew (ns)
    variable slew 0.05

    variable begin_marker "<!-- kit table: begin, written by doc/kit_table.tcl -->"
    variable end_marker   "<!-- kit table: end -->"
}

# ------------------------------------------------------------------
# values
# ------------------------------------------------------------------

proc kit_table::number {where text} {
    if {[catch {liberty::number $text}]} {
        error "$where: '$text' is not a number"
    }
    return $text
}

proc kit_table::attribute {where body name} {
    if {[catch {liberty::attribute $body $name} value]} {
        error "$where: no $name"
    }
    return $value
}

# ------------------------------------------------------------------
# libraries
# ------------------------------------------------------------------

proc kit_table::units {name body} {
    set load [attribute $name $body capacitive_load_unit]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]]
        || [lindex $load 0] != 1 || ![string equal -nocase [lindex $load 1] pf]} {
        error "$name: capacitive_load_unit is ([join $load ,]), not (1,pf)"
    }
    foreach {key unit} {time_unit 1ns leakage_power_unit 1pW} {
        set stated [attribute $name $body $key]
        if {![string equal -nocase $stated $unit]} {
            error "$name: $key is $stated, not $unit"
        }
    }
}

# The library as a dict: name (the file name), cells and templates.
proc kit_table::library {path} {
    set name [file tail $path]
    set body [lindex [liberty::read_library $path] 3]
    units $name $body

    set cells [dict create]
    foreach group [liberty::groups $body cell] {
        set cell [lindex $group 2 0]
        if {[dict exists $cells $cell]} {
            error "$name: cell $cell appears twice"
        }
        dict set cells $cell [lindex $group 3]
    }

    set templates [dict create]
    foreach group [liberty::groups $body lu_table_template] {
        dict set templates [lindex $group 2 0] [lindex $group 3]
    }
    return [dict create name $name cells $cells templates $templates]
}

proc kit_table::cell {library name} {
    if {![dict exists $library cells $name]} {
        error "[dict get $library name]: no cell $name"
    }
    return [dict get $library cells $name]
}

# ------------------------------------------------------------------
# cell figures
# ------------------------------------------------------------------

# The largest state, because the kit's cell_leakage_power is the mean
# of its states. A cell without states has only its cell_leakage_power.
proc kit_table::leakage {where body} {
    set states [liberty::groups $body leakage_power]
    if {[llength $states] == 0} {
        return [number "$where cell_leakage_power" [attribute $where $body cell_leakage_power]]
    }
    set values {}
    foreach state $states {
        lappend values [number "$where leakage_power" [attribute "$where leakage_power" [lindex $state 3] value]]
    }
    return [tcl::mathfunc::max {*}$values]
}

proc kit_table::pin {where body direction} {
    set found {}
    foreach group [liberty::groups $body pin] {
        if {[liberty::attribute [lindex $group 3] direction ""] eq $direction} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "$where: [llength $found] $direction pins, not one"
    }
    lassign [lindex $found 0] - - names body
    if {[llength $names] != 1} {
        error "$where: $direction pin group names [llength $names] pins"
    }
    return [list [lindex $names 0] $body]
}

proc kit_table::arc {where input output body} {
    set arcs {}
    foreach group [liberty::groups $body timing] {
        if {[liberty::attribute [lindex $group 3] related_pin ""] eq $input} {
            lappend arcs [lindex $group 3]
        }
    }
    if {[llength $arcs] == 0} {
        error "$where: no timing arc from $input to $output"
    }
    if {[llength $arcs] > 1} {
        error "$where: [llength $arcs] timing arcs from $input to $output"
    }
    set arc [lindex $arcs 0]
    set type [liberty::attribute $arc timing_type combinational]
    if {$type ne "combinational"} {
        error "$where: the arc from $input to $output is $type, not combinational"
    }
    return $arc
}

# A table whose template names its variables must have the input
# transition on index_1 and the output load on index_2.
proc kit_table::table {library where arc kind} {
    set groups [liberty::groups $arc $kind]
    if {[llength $groups] != 1} {
        error "$where: [llength $groups] $kind tables, not one"
    }
    set group [lindex $groups 0]
    set template [lindex $group 2 0]
    if {![dict exists $library templates $template]} {
        error "$where: $kind uses template '$template', which the library does not define"
    }
    set variables [dict get $library templates $template]
    foreach {key wanted} {
        variable_1 input_net_transition
        variable_2 total_output_net_capacitance
        variable_3 ""
    } {
        set stated [liberty::attribute $variables $key ""]
        if {$stated ne "" && $stated ne $wanted} {
            error "$where: template $template has $key $stated, not [expr {$wanted eq "" ? "two variables" : $wanted}]"
        }
    }
    if {[catch {liberty::table $group} table]} {
        error "$where: $table"
    }
    return $table
}

# ------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------

# The grid interval holding POINT and its fraction along it. A point
# outside the index is refused rather than extrapolated.
proc kit_table::bracket {where label index point} {
    set first [lindex $index 0]
    set last  [lindex $index end]
    if {$point < $first || $point > $last} {
        error "$where: $label $point is outside the table's $first to $last"
    }
    set i 0
    while {$i < [llength $index] - 2 && $point > [lindex $index $i+1]} {
        incr i
    }
    set low  [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {($point - $low) / double($high - $low)}]]
}

# bilinear in slew (ns, index_1) and load (pF, index_2)
proc kit_table::interpolate {where table slew load} {
    lassign [bracket $where "slew (ns)" [dict get $table index_1] $slew] i t
    lassign [bracket $where "load (pF)" [dict get $table index_2] $load] j u
    set rows [dict get $table values]
    return [expr {(1 - $t) * (1 - $u) * [lindex $rows $i $j] + (1 - $t) * $u * [lindex $rows $i $j+1]
                  + $t * (1 - $u) * [lindex $rows $i+1 $j] + $t * $u * [lindex $rows $i+1 $j+1]}]
}

# ------------------------------------------------------------------
# rows
# ------------------------------------------------------------------

# Area (um2), leakage (pW) and, with loads, the input capacitance (pF)
# and the rise and fall delays (ns) at each load (fF).
proc kit_table::figures {library name loads} {
    variable slew
    set where "[dict get $library name]: $name"
    set body [cell $library $name]
    set figures [dict create \
        area    [number "$where area" [attribute $where $body area]] \
        leakage [leakage $where $body]]
    if {[llength $loads] == 0} {
        return $figures
    }

    lassign [pin $where $body input] input input_body
    lassign [pin $where $body output] output output_body
    dict set figures capacitance [number "$where pin $input capacitance" \
        [attribute "$where pin $input" $input_body capacitance]]

    set arc [arc $where $input $output $output_body]
    foreach kind {cell_rise cell_fall} {
        set table [table $library "$where $kind" $arc $kind]
        foreach load $loads {
            number "$name load" $load
            dict set figures $kind $load [interpolate "$where $kind" $table $slew [expr {$load / 1000.0}]]
        }
    }
    return $figures
}

proc kit_table::rows {agtile kit pairs} {
    set rows {}
    foreach pair $pairs {
        lassign $pair name kit_names loads
        if {[llength $kit_names] == 0} {
            error "pair $name: no kit cell"
        }
        if {[llength $loads] > 0 && [llength $kit_names] != 1} {
            error "pair $name: delays need one kit cell, not [llength $kit_names]"
        }
        set ours [figures $agtile $name $loads]
        set theirs [lmap kit_name $kit_names {figures $kit $kit_name $loads}]
        set kit_area    [tcl::mathop::+ {*}[lmap figure $theirs {dict get $figure area}]]
        set kit_leakage [tcl::mathop::+ {*}[lmap figure $theirs {dict get $figure leakage}]]
        set shared [list \
            [format %.1f [dict get $ours leakage]] [format %.1f $kit_leakage] \
            [format %.3f [dict get $ours area]] [format %.3f $kit_area]]

        if {[llength $loads] == 0} {
            lappend rows [list $name [join $kit_names " + "] - - - - - - - {*}$shared]
            continue
        }
        set kit_figures [lindex $theirs 0]
        set capacitances [list \
            [format %.2f [expr {[dict get $ours capacitance] * 1000}]] \
            [format %.2f [expr {[dict get $kit_figures capacitance] * 1000}]]]
        foreach load $loads {
            set delays {}
            foreach kind {cell_rise cell_fall} {
                foreach figure [list $ours $kit_figures] {
                    lappend delays [format %.1f [expr {[dict get $figure $kind $load] * 1000}]]
                }
            }
            lappend rows [list $name [lindex $kit_names 0] $load {*}$delays {*}$capacitances {*}$shared]
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# text
# ------------------------------------------------------------------

proc kit_table::markdown {rows} {
    set headings [list cell "kit cell" "load (fF)" "rise (ps)" "kit rise (ps)" "fall (ps)" \
        "kit fall (ps)" "input capacitance (fF)" "kit input capacitance (fF)" "leakage (pW)" \
        "kit leakage (pW)" "area (um\u00b2)" "kit area (um\u00b2)"]
    set widths [lmap heading $headings {string length $heading}]
    foreach row $rows {
        set widths [lmap width $widths text $row {expr {max($width, [string length $text])}}]
    }

    set lines {}
    lappend lines "| [join [lmap heading $headings width $widths {format %-*s $width $heading}] { | }] |"
    set rules {}
    foreach width $widths column $headings {
        if {$column in {cell "kit cell"}} {
            lappend rules [string repeat - [expr {$width + 2}]]
        } else {
            lappend rules "[string repeat - [expr {$width + 1}]]:"
        }
    }
    lappend lines "|[join $rules |]|"
    foreach row $rows {
        set cells {}
        foreach text $row width $widths column $headings {
            if {$column in {cell "kit cell"}} {
                lappend cells [format %-*s $width $text]
            } else {
                lappend cells [format %*s $width $text]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc kit_table::block {agtile_path kit_path pairs} {
    variable slew
    set agtile [library $agtile_path]
    set kit    [library $kit_path]
    set rows   [rows $agtile $kit $pairs]
    set lines {}
    lappend lines "Written by doc/kit_table.tcl from [dict get $agtile name] and [dict get $kit name]."
    lappend lines ""
    lappend lines [markdown $rows]
    lappend lines ""
    lappend lines [join [list \
        "Delays are cell_rise and cell_fall from the input at an input slew of $slew ns," \
        "interpolated bilinearly in slew and load within each table's grid." \
        "Leakage is the largest of a cell's leakage_power states rather than its cell_leakage_power," \
        "which the kit gives as the mean of the states." \
        "A cell without states gives its cell_leakage_power," \
        "and a row with two kit cells gives the sums of their areas and leakages."]]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------
# README
# ------------------------------------------------------------------

# The text between the one marker pair is replaced, and every other
# character of the file is kept. Other tables pass their own markers.
proc kit_table::replace {text block {markers ""}} {
    variable begin_marker
    variable end_marker
    set what "the kit table"
    if {$markers ne ""} {
        lassign $markers begin_marker end_marker what
    }
    set lines [split $text \n]
    set begins {}
    set ends {}
    set index 0
    foreach line $lines {
        set line [string trimright $line]
        if {$line eq $begin_marker} {
            lappend begins $index
        } elseif {$line eq $end_marker} {
            lappend ends $index
        }
        incr index
    }
    if {[llength $begins] != 1 || [llength $ends] != 1} {
        error "[llength $begins] begin and [llength $ends] end markers of $what, not one pair"
    }
    set begin [lindex $begins 0]
    set end   [lindex $ends 0]
    if {$end < $begin} {
        error "the end marker of $what comes before its begin marker"
    }
    set middle [split "\n[string trimright $block \n]\n" \n]
    return [join [concat [lrange $lines 0 $begin] $middle [lrange $lines $end end]] \n]
}

proc kit_table::replace_file {path block {markers ""}} {
    # UTF-8 whatever the locale, for the area headings
    set text [files::read_text $path kit_table utf-8]
    if {[catch {replace $text $block $markers} text]} {
        error "$path: $text"
    }
    files::write_text $path $text utf-8
}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

# the pairs of the named agtile cells, in the order of the list
proc kit_table::select {pairs names} {
    if {[llength $names] == 0} {
        error "-cells names no cell"
    }
    set known [lmap pair $pairs {lindex $pair 0}]
    foreach name $names {
        if {$name ni $known} {
            error "$name has no kit pair (the pairs are [join $known {, }])"
        }
    }
    set chosen {}
    foreach pair $pairs {
        if {[lindex $pair 0] in $names} {
            lappend chosen $pair
        }
    }
    return $chosen
}

proc kit_table::run {arguments} {
    variable root
    variable pairs
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk_root $::env(PDK_ROOT)
    }
    set options [dict create \
        agtile [file join $root lib agtile_tt_1p20V_25C.lib] \
        kit    [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
        readme ""]
    if {[llength $arguments] % 2} {
        error "usage: kit_table.tcl ?-cells NAMES? ?-readme README.md? ?-agtile LIB? ?-kit LIB?"
    }
    set chosen $pairs
    foreach {flag value} $arguments {
        set key [string range $flag 1 end]
        if {$key eq "cells"} {
            set chosen [select $pairs $value]
        } elseif {[string index $flag 0] eq "-" && [dict exists $options $key]} {
            dict set options $key $value
        } else {
            error "unknown option $flag"
        }
    }

    set block [block [dict get $options agtile] [dict get $options kit] $chosen]
    if {[dict get $options readme] eq ""} {
        fconfigure stdout -encoding utf-8
        puts -nonewline $block
    } else {
        replace_file [dict get $options readme] $block
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_table::run $argv} message]} {
        puts stderr "kit_table: $message"
        exit 1
    }
}
