# ------------------------------------------------------------------
# liberty.tcl : writes and reads the Liberty subset of agtile
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tech files.tcl]

namespace eval liberty {}

# ------------------------------------------------------------------
# numbers and tables
# ------------------------------------------------------------------

# Plain decimals only: Tcl's double also takes inf, nan and hex.
proc liberty::number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        || ![string is double -strict $value]} {
        error "liberty: '$value' is not a number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Checks that a table's indices rise strictly and that its values
# have one row per index_1 entry and one column per index_2 entry.
proc liberty::check_table {name table} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "table $name: no $key"
        }
    }
    foreach key {index_1 index_2} {
        set previous ""
        foreach value [dict get $table $key] {
            number $value
            if {$previous ne "" && $value <= $previous} {
                error "table $name: $key does not rise at $value"
            }
            set previous $value
        }
        if {[llength [dict get $table $key]] < 2} {
            error "table $name: $key has fewer than two entries"
        }
    }
    set rows [dict get $table values]
    set size_1 [llength [dict get $table index_1]]
    set size_2 [llength [dict get $table index_2]]
    if {[llength $rows] != $size_1} {
        error "table $name: [llength $rows] rows for $size_1 index_1 entries"
    }
    foreach row $rows {
        if {[llength $row] != $size_2} {
            error "table $name: a row of [llength $row] values for $size_2 index_2 entries"
        }
        foreach value $row {
            number $value
        }
    }
}

proc liberty::table_text {indent name template table} {
    check_table $name $table
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    foreach key {index_1 index_2} {
        set values [lmap value [dict get $table $key] {number $value}]
        lappend lines "$pad  $key (\"[join $values {, }]\");"
    }
    set rows {}
    foreach row [dict get $table values] {
        lappend rows "$pad    \"[join [lmap value $row {number $value}] {, }]\""
    }
    lappend lines "$pad  values ( \\"
    lappend lines "[join $rows ", \\\n"] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# ------------------------------------------------------------------
# writer
# ------------------------------------------------------------------

# Library text for one corner. Each cell is a dict: name, area,
# leakage {{when value} ...}, pins {pin dicts in order}, and a latch's
# latch {names enable data_in}. An input pin may hold constraint arcs
# in its timing list. An output whose function is "0" or "1" holds
# nothing else. Units are ns, pF, pJ and pW.
proc liberty::text {library corner cells} {
    set vdd  [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set lines {}
    lappend lines "/* $library.lib : written by char/char.tcl from ngspice runs on the netlists of signoff extract */"
    lappend lines "library ($library) \{"
    foreach {key value} {
        delay_model table_lookup
        capacitive_load_unit (1,pf)
        current_unit \"1uA\"
        leakage_power_unit \"1pW\"
        pulling_resistance_unit \"1kohm\"
        time_unit \"1ns\"
        voltage_unit \"1V\"
        input_threshold_pct_rise 50
        input_threshold_pct_fall 50
        output_threshold_pct_rise 50
        output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80
        slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
        nom_process 1
    } {
        if {[string index $value 0] eq "("} {
            lappend lines "  $key $value;"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  nom_temperature : $temp;"
    lappend lines "  nom_voltage : $vdd;"
    lappend lines "  operating_conditions ($library) \{"
    lappend lines "    process : 1;"
    lappend lines "    temperature : $temp;"
    lappend lines "    voltage : $vdd;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $library;"
    lappend lines "  lu_table_template (delay_template) \{"
    lappend lines "    variable_1 : input_net_transition;"
    lappend lines "    variable_2 : total_output_net_capacitance;"
    lappend lines "  \}"
    lappend lines "  lu_table_template (constraint_template) \{"
    lappend lines "    variable_1 : related_pin_transition;"
    lappend lines "    variable_2 : constrained_pin_transition;"
    lappend lines "  \}"
    lappend lines "  power_lut_template (energy_template) \{"
    lappend lines "    variable_1 : input_transition_time;"
    lappend lines "    variable_2 : total_output_net_capacitance;"
    lappend lines "  \}"
    foreach cell $cells {
        lappend lines [cell_text $cell]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc liberty::cell_text {cell} {
    set name [dict get $cell name]
    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [number [dict get $cell area]];"
    set leakage [dict get $cell leakage]
    if {[llength $leakage] == 0} {
        error "cell $name: no leakage state"
    }
    set worst [tcl::mathfunc::max {*}[lmap state $leakage {lindex $state 1}]]
    lappend lines "    cell_leakage_power : [number $worst];"
    if {[dict exists $cell dont_use] && [dict get $cell dont_use]} {
        lappend lines "    dont_touch : true;" "    dont_use : true;"
    }
    foreach state $leakage {
        lassign $state when value
        if {$when eq ""} {
            continue
        }
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [number $value];"
        lappend lines "      when : \"$when\";"
        lappend lines "    \}"
    }
    if {[dict exists $cell latch]} {
        set latch [dict get $cell latch]
        lappend lines "    latch ([join [dict get $latch names] {, }]) \{"
        lappend lines "      enable : \"[dict get $latch enable]\";"
        lappend lines "      data_in : \"[dict get $latch data_in]\";"
        lappend lines "    \}"
    }
    foreach pin [dict get $cell pins] {
        lappend lines [pin_text $name $pin]
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc liberty::pin_text {cell pin} {
    set name [dict get $pin name]
    set direction [dict get $pin direction]
    set lines [list "    pin ($name) \{" "      direction : $direction;"]
    if {$direction eq "input"} {
        if {[dict exists $pin clock] && [dict get $pin clock]} {
            lappend lines "      clock : true;"
        }
        foreach key {capacitance rise_capacitance fall_capacitance max_transition} {
            if {![dict exists $pin $key]} {
                error "cell $cell: input $name has no $key"
            }
            lappend lines "      $key : [number [dict get $pin $key]];"
        }
        foreach key {min_pulse_width_high min_pulse_width_low} {
            if {[dict exists $pin $key]} {
                lappend lines "      $key : [number [dict get $pin $key]];"
            }
        }
        if {[dict exists $pin timing]} {
            foreach arc [dict get $pin timing] {
                lappend lines "      timing () \{"
                lappend lines "        related_pin : \"[dict get $arc related_pin]\";"
                lappend lines "        timing_type : [dict get $arc timing_type];"
                foreach table {rise_constraint fall_constraint} {
                    lappend lines [table_text 8 $table constraint_template [dict get $arc $table]]
                }
                lappend lines "      \}"
            }
        }
    } else {
        set timing [expr {[dict exists $pin timing] ? [dict get $pin timing] : {}}]
        set power [expr {[dict exists $pin power] ? [dict get $pin power] : {}}]
        if {[dict exists $pin function]} {
            lappend lines "      function : \"[dict get $pin function]\";"
        }

        # a tie output has no arcs and, as in the kit, no max_capacitance
        if {[dict exists $pin function] && [dict get $pin function] in {0 1}} {
            if {[llength $timing] || [llength $power] || [dict exists $pin max_capacitance]} {
                error "cell $cell: output $name is the constant [dict get $pin function] and has arcs or a max_capacitance"
            }
            lappend lines "    \}"
            return [join $lines \n]
        }
        if {![dict exists $pin max_capacitance]} {
            error "cell $cell: output $name has no max_capacitance"
        }
        lappend lines "      max_capacitance : [number [dict get $pin max_capacitance]];"
        foreach arc $timing {
            set type [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : "combinational"}]
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"[dict get $arc related_pin]\";"
            if {$type eq "combinational"} {
                lappend lines "        timing_sense : [dict get $arc timing_sense];"
            }
            lappend lines "        timing_type : $type;"
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [table_text 8 $table delay_template [dict get $arc $table]]
            }
            lappend lines "      \}"
        }
        foreach arc $power {
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"[dict get $arc related_pin]\";"
            foreach table {rise_power fall_power} {
                lappend lines [table_text 8 $table energy_template [dict get $arc $table]]
            }
            lappend lines "      \}"
        }
    }
    lappend lines "    \}"
    return [join $lines \n]
}

proc liberty::write {path library corner cells} {
    files::write_text $path [text $library $corner $cells]
}

# ------------------------------------------------------------------
# reader
# ------------------------------------------------------------------

# Parses Liberty text into nested lists: each group is
# {group TYPE ARGS BODY} and each attribute {attribute NAME VALUE}
# (a complex attribute gives its argument list as VALUE).
proc liberty::parse {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set pattern {"[^"]*"|[A-Za-z0-9_.+\-!&|^*'\[\]]+|[(){}:;,]}
    set tokens [regexp -all -inline $pattern $text]
    set rest [string trim [regsub -all $pattern $text ""]]
    if {$rest ne ""} {
        error "liberty: unexpected character '[string index $rest 0]'"
    }
    set position 0
    set items [parse_items $tokens position]
    if {$position != [llength $tokens]} {
        error "liberty: unexpected '[lindex $tokens $position]' at token $position"
    }
    return $items
}

proc liberty::parse_items {tokens positionName} {
    upvar 1 $positionName position
    set items {}
    set count [llength $tokens]
    while {$position < $count} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            return $items
        }
        if {![regexp {^[A-Za-z_]} $name]} {
            error "liberty: expected a name, found '$name' at token $position"
        }
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value [lindex $tokens $position]
            incr position
            if {[lindex $tokens $position] ne ";"} {
                error "liberty: attribute $name has no ';'"
            }
            incr position
            lappend items [list attribute $name [string trim $value \"]]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= $count} {
                    error "liberty: $name ( is never closed"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend arguments [string trim $token \"]
                }
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                set body [parse_items $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "liberty: group $name ($arguments) is never closed"
                }
                incr position
                lappend items [list group $name $arguments $body]
            } elseif {$after eq ";"} {
                incr position
                lappend items [list attribute $name $arguments]
            } else {
                error "liberty: $name (...) is followed by '$after'"
            }
        } else {
            error "liberty: $name is followed by '$next'"
        }
    }
    return $items
}

# the groups of a type in a body, and one attribute's value
proc liberty::groups {body type} {
    set found {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend found $item
        }
    }
    return $found
}

# A missing attribute is an error unless a default is given.
proc liberty::attribute {body name args} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "liberty: no attribute $name"
}

# a table group as {index_1 index_2 values}, checked
proc liberty::table {group} {
    lassign $group - name - body
    set table [dict create]
    foreach key {index_1 index_2} {
        dict set table $key [split [string map {" " ""} [lindex [attribute $body $key] 0]] ,]
    }
    dict set table values [lmap row [attribute $body values] {split [string map {" " ""} $row] ,}]
    check_table $name $table
    return $table
}

# the library group of a file
proc liberty::read_library {path} {
    set libraries [groups [parse [files::read_text $path liberty]] library]
    if {[llength $libraries] != 1} {
        error "liberty: $path holds [llength $libraries] library groups"
    }
    return [lindex $libraries 0]
}
