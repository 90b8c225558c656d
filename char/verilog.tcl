#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# verilog.tcl : writes cell models with specify delays from Liberty
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

namespace eval verilog {}

# Liberty function as a Verilog expression
proc verilog::expression {function} {
    if {[regexp {[^A-Za-z0-9_!&*|+^() \t]} $function bad]} {
        error "expression: '$bad' in '$function' is not an operator this writer takes"
    }
    return [string map {! ~ * & + |} $function]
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
# Liberty order, and each output pin holds its arcs by input pin.
proc verilog::cells {library} {
    set result [dict create]
    foreach group [liberty::groups [lindex $library 3] cell] {
        set name [lindex $group 2 0]
        set pins [dict create]
        foreach pin [liberty::groups [lindex $group 3] pin] {
            set body [lindex $pin 3]
            set record [dict create direction [liberty::attribute $body direction] arcs {}]
            if {[dict get $record direction] eq "output"} {
                dict set record function [liberty::attribute $body function]
                foreach timing [liberty::groups $body timing] {
                    set input [liberty::attribute [lindex $timing 3] related_pin]
                    foreach table {cell_rise cell_fall} {
                        set groups [liberty::groups [lindex $timing 3] $table]
                        if {[llength $groups] != 1} {
                            error "cell $name: pin [lindex $pin 2 0] has [llength $groups] $table tables"
                        }
                        dict set record arcs $input $table [liberty::table [lindex $groups 0]]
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
