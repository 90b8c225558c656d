#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# verilog.tcl : writes cell models with specify delays from Liberty
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

namespace eval verilog {}

# Liberty function as a Verilog expression, the constants 0 and 1 as
# one-bit literals
proc verilog::expression {function} {
    if {[regexp {[^A-Za-z0-9_!&*|+^() \t]} $function bad]} {
        error "expression: '$bad' in '$function' is not an operator this writer takes"
    }
    set text ""
    set operands 0
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|.} $function] {
        if {[string is digit -strict $token]} {
            if {$token ni {0 1}} {
                error "expression: '$token' in '$function' is not a constant 0 or 1"
            }
            set token 1'b$token
        }
        if {[regexp {^[A-Za-z0-9_]} $token]} {
            incr operands
        }
        append text $token
    }
    if {$operands == 0} {
        error "expression: '$function' names no input and no constant"
    }
    return [string map {! ~ * & + |} $text]
}

# The specify delay of an arc is the middle entry of its table, the
# entry at the middle slew and the middle load index.
proc verilog::middle {table} {
    set rows [dict get $table values]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

proc verilog::range {table} {
    set values [concat {*}[dict get $table values]]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# The cells of a library group. Each cell is a dict of its pins in
# Liberty order. An output pin holds its combinational arcs by input
# pin, and its rising_edge and falling_edge arcs by input pin and type.
# An output without a function has an empty one, and one whose
# function names a latch's state holds that latch group. An input pin
# holds its setup and hold tables by type, and its min_pulse_width.
proc verilog::cells {library} {
    set result [dict create]
    foreach group [liberty::groups [lindex $library 3] cell] {
        set name [lindex $group 2 0]
        set latches {}
        foreach latch [liberty::groups [lindex $group 3] latch] {
            lassign $latch - - names body
            lappend latches [dict create names $names enable [liberty::attribute $body enable] \
                                 data_in [liberty::attribute $body data_in]]
        }
        set pins [dict create]
        foreach pin [liberty::groups [lindex $group 3] pin] {
            set body [lindex $pin 3]
            set record [dict create direction [liberty::attribute $body direction] arcs {} edges {}]
            if {[dict get $record direction] eq "input"} {
                dict set record constraints {}
                foreach key {min_pulse_width_high min_pulse_width_low} {
                    set width [liberty::attribute $body $key ""]
                    if {$width ne ""} {
                        dict set record $key $width
                    }
                }
                foreach timing [liberty::groups $body timing] {
                    set related [liberty::attribute [lindex $timing 3] related_pin]
                    set type [liberty::attribute [lindex $timing 3] timing_type]
                    if {![regexp {^(setup|hold)_(rising|falling)$} $type]} {
                        error "cell $name: input [lindex $pin 2 0] has a $type arc, which this writer does not model"
                    }
                    foreach table {rise_constraint fall_constraint} {
                        set groups [liberty::groups [lindex $timing 3] $table]
                        if {[llength $groups] != 1} {
                            error "cell $name: input [lindex $pin 2 0] has [llength $groups] $table tables in its $type"
                        }
                        dict set record constraints $type related $related
                        dict set record constraints $type $table [liberty::table [lindex $groups 0]]
                    }
                }
            }
            if {[dict get $record direction] eq "output"} {
                dict set record function [liberty::attribute $body function ""]
                foreach latch $latches {
                    if {[dict get $record function] in [dict get $latch names]} {
                        dict set record latch $latch
                    }
                }
                foreach timing [liberty::groups $body timing] {
                    set input [liberty::attribute [lindex $timing 3] related_pin]
                    set type [liberty::attribute [lindex $timing 3] timing_type combinational]
                    if {$type ni {combinational rising_edge falling_edge}} {
                        error "cell $name: pin [lindex $pin 2 0] has a $type arc, which this writer does not model"
                    }
                    foreach table {cell_rise cell_fall} {
                        set groups [liberty::groups [lindex $timing 3] $table]
                        if {[llength $groups] != 1} {
                            error "cell $name: pin [lindex $pin 2 0] has [llength $groups] $table tables"
                        }
                        if {$type eq "combinational"} {
                            dict set record arcs $input $table [liberty::table [lindex $groups 0]]
                        } else {
                            dict set record edges $input $type $table [liberty::table [lindex $groups 0]]
                        }
                    }
                }
            }
            dict set pins [lindex $pin 2 0] $record
        }
        dict set result $name $pins
    }
    return $result
}

# Model text of one cell. Delays come from the first library; each
# must lie within the range of its table in every library.
proc verilog::model {cell libraries} {
    set pins [dict get [lindex $libraries 0] $cell]
    set lines {}
    lappend lines "// $cell.v : written by char/verilog.tcl from the agtile Liberty"
    lappend lines "`timescale 1ns/1ps"
    lappend lines "`celldefine"
    lappend lines "module $cell ([join [dict keys $pins] {, }]);"
    dict for {name pin} $pins {
        lappend lines "  [dict get $pin direction] $name;"
    }
    set paths {}
    dict for {output pin} $pins {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        if {[dict exists $pin latch]} {
            lassign [latch $cell $output $libraries] body latch_paths
            lappend lines {*}$body
            lappend paths {*}$latch_paths
            continue
        }
        if {[dict get $pin function] eq "" && [dict size [dict get $pin arcs]] > 0} {
            error "$cell: $output has combinational arcs and no function"
        }
        if {[dict get $pin function] ne "" && [dict size [dict get $pin edges]] > 0} {
            error "$cell: $output has a function and edge arcs, which this writer does not model together"
        }
        if {[dict get $pin function] in {0 1} && [dict size [dict get $pin arcs]] > 0} {
            error "$cell: $output is the constant [dict get $pin function] and has arcs"
        }
        if {[dict get $pin function] eq ""} {
            lassign [pulse $cell $output $libraries] body pulse_paths
            lappend lines {*}$body
            lappend paths {*}$pulse_paths
            continue
        }
        lappend lines "  assign $output = [expression [dict get $pin function]];"
        dict for {input arc} [dict get $pin arcs] {
            set delays {}
            foreach table {cell_rise cell_fall} {
                set delay [format %.3f [middle [dict get $arc $table]]]
                foreach library $libraries {
                    if {![dict exists $library $cell $output arcs $input $table]} {
                        error "$cell: a library has no $table table of $input to $output"
                    }
                    lassign [range [dict get $library $cell $output arcs $input $table]] low high
                    if {$delay < $low || $delay > $high} {
                        error "$cell: $table delay $delay ns of $input to $output lies outside $low to $high ns of a library"
                    }
                }
                lappend delays $delay
            }
            lappend paths "    ($input => $output) = ([join $delays {, }]);"
        }
    }
    if {[llength $paths] > 0} {
        lappend lines "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule"
    lappend lines "`endcelldefine"
    return [join $lines \n]\n
}

# Body and specify paths of an output without a function that pulses
# after both edges of one input. The body's pulse falls after the
# shorter cell_fall, and icarus counts the paths from the clock edge,
# so that fall must come after both cell_rise delays or the rise is
# lost. A delay chain sets these delays, so the ss tables lie wholly
# above the tt ones; each delay is held to its own library's range,
# and the other libraries need only hold the table.
proc verilog::pulse {cell output libraries} {
    set edges [dict get [lindex $libraries 0] $cell $output edges]
    if {[dict size $edges] != 1} {
        error "$cell: $output has no function and edge arcs from [dict size $edges] inputs, not one"
    }
    set input [lindex [dict keys $edges] 0]
    set paths {}
    set rises {}
    set falls {}
    foreach {type edge} {rising_edge posedge falling_edge negedge} {
        if {![dict exists $edges $input $type]} {
            error "$cell: $output has no function and no $type arc of $input"
        }
        set delays {}
        foreach table {cell_rise cell_fall} {
            set delay [format %.3f [middle [dict get $edges $input $type $table]]]
            lassign [range [dict get $edges $input $type $table]] low high
            if {$delay < $low || $delay > $high} {
                error "$cell: $type $table delay $delay ns of $input to $output lies outside $low to $high ns"
            }
            foreach library [lrange $libraries 1 end] {
                if {![dict exists $library $cell $output edges $input $type $table]} {
                    error "$cell: a library has no $type $table table of $input to $output"
                }
            }
            lappend delays $delay
        }
        lappend rises [lindex $delays 0]
        lappend falls [lindex $delays 1]
        lappend paths "    ($edge $input => ($output +: 1'b1)) = ([join $delays {, }]);"
    }
    set width [tcl::mathfunc::min {*}$falls]
    if {$width <= [tcl::mathfunc::max {*}$rises]} {
        error "$cell: $output falls at $width ns, before it has risen at [tcl::mathfunc::max {*}$rises] ns"
    }

    set body {}
    lappend body "  reg previous, pulse;"
    lappend body "  initial begin"
    lappend body "    previous = 1'bx;"
    lappend body "    pulse = 1'b0;"
    lappend body "  end"
    lappend body "  always @($input) begin"
    lappend body "    if ($input !== 1'b0 && $input !== 1'b1)"
    lappend body "      pulse = 1'bx;"
    lappend body "    else if (previous === 1'b0 || previous === 1'b1) begin"
    lappend body "      pulse = 1'b1;"
    lappend body "      pulse <= #$width 1'b0;"
    lappend body "    end"
    lappend body "    previous = $input;"
    lappend body "  end"
    lappend body "  buf ($output, pulse);"
    return [list $body $paths]
}

# A delay or limit (ns, three decimals) that must lie within the range
# of a set of tables of the first library. Every other library must
# hold a table of the same kind, found by the path of keys, since the
# ss tables of a latch lie wholly above the tt ones.
proc verilog::held {cell what value tables libraries path} {
    set values [concat {*}[lmap table $tables {concat {*}[dict get $table values]}]]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set value [format %.3f $value]
    if {$value < $low || $value > $high} {
        error "$cell: $what $value ns lies outside $low to $high ns"
    }
    foreach library [lrange $libraries 1 end] {
        if {![dict exists $library $cell {*}$path]} {
            error "$cell: a library has no [join $path { }]"
        }
    }
    return $value
}

# Body and specify block lines of a latch output. The state follows
# the data while the enable is high and turns unknown where an unknown
# enable could change it. Path delays and the width are the middle
# entries of their tables (middle slew, middle load) in the first
# library, and the setup and hold the larger middle entry of the data
# rising and falling.
proc verilog::latch {cell output libraries} {
    set pins [dict get [lindex $libraries 0] $cell]
    set latch [dict get $pins $output latch]
    set enable [dict get $latch enable]
    set data [dict get $latch data_in]
    lassign [dict get $latch names] state inverse
    foreach pin [list $enable $data] {
        if {![dict exists $pins $pin] || [dict get $pins $pin direction] ne "input"} {
            error "$cell: the latch's $pin is not an input pin"
        }
    }
    if {[dict get $pins $output function] eq $state} {
        set gate buf
    } elseif {[dict get $pins $output function] eq $inverse} {
        set gate not
    } else {
        error "$cell: $output has the function '[dict get $pins $output function]', not $state or $inverse"
    }

    # delays
    set paths {}
    set edges [dict get $pins $output edges]
    foreach {kind path arc} [list \
        data   "($data => $output)"                        [list arcs $data] \
        enable "(posedge $enable => ($output +: $data))" [list edges $enable rising_edge]] {
        if {![dict exists $pins $output {*}$arc]} {
            error "$cell: $output has no [join $arc { }] arc"
        }
        set delays {}
        foreach table {cell_rise cell_fall} {
            set found [dict get $pins $output {*}$arc $table]
            lappend delays [held $cell "$table of $kind to $output" [middle $found] [list $found] \
                                $libraries [list $output {*}$arc $table]]
        }
        lappend paths "    $path = ([join $delays {, }]);"
    }

    # limits
    set constraints [dict get $pins $data constraints]
    foreach {kind check} [list setup "\$setup($data, negedge $enable, %s)" hold "\$hold(negedge $enable, $data, %s)"] {
        if {![dict exists $constraints ${kind}_falling]} {
            error "$cell: $data has no ${kind}_falling arc"
        }
        if {[dict get $constraints ${kind}_falling related] ne $enable} {
            error "$cell: the ${kind}_falling of $data is not against $enable"
        }
        set tables [lmap table {rise_constraint fall_constraint} {dict get $constraints ${kind}_falling $table}]
        set value [tcl::mathfunc::max {*}[lmap table $tables {middle $table}]]
        set value [held $cell "$kind of $data" $value $tables $libraries \
                       [list $data constraints ${kind}_falling]]
        lappend paths "    [format $check $value];"
    }
    if {![dict exists $pins $enable min_pulse_width_high]} {
        error "$cell: $enable has no min_pulse_width_high"
    }
    set width [format %.3f [dict get $pins $enable min_pulse_width_high]]
    lappend paths "    \$width(posedge $enable, $width);"

    set body {}
    lappend body "  reg $state;"
    lappend body "  always @($data or $enable)"
    lappend body "    if ($enable === 1'b1)"
    lappend body "      $state = $data;"
    lappend body "    else if ($enable !== 1'b0 && $state !== $data)"
    lappend body "      $state = 1'bx;"
    lappend body "  $gate ($output, $state);"
    return [list $body $paths]
}

proc verilog::write {folder paths} {
    set libraries {}
    foreach path $paths {
        lappend libraries [cells [liberty::read_library $path]]
    }

    # every model is made before any is written, so a failure leaves
    # no mix of fresh and stale files
    set models [dict create]
    foreach cell [dict keys [lindex $libraries 0]] {
        foreach library [lrange $libraries 1 end] {
            if {![dict exists $library $cell]} {
                error "$cell is missing from a library"
            }
        }
        dict set models $cell [model $cell $libraries]
    }

    set written {}
    dict for {cell text} $models {
        set path [file join $folder $cell.v]
        files::write_text $path $text
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: verilog.tcl FOLDER LIBERTY ..."
        exit 2
    }
    if {[catch {verilog::write [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
