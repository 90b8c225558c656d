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

# the cells of a library group, each as a dict of pins and arcs
proc verilog::cells {library} {
    set result [dict create]
    foreach group [liberty::groups [lindex $library 3] cell] {
        set name [lindex $group 2 0]
        set pins {}
        foreach pin [liberty::groups [lindex $group 3] pin] {
            set body [lindex $pin 3]
            set record [dict create name [lindex $pin 2 0] \
                            direction [liberty::attribute $body direction] arcs {}]
            if {[dict get $record direction] eq "output"} {
                dict set record function [liberty::attribute $body function]
                foreach timing [liberty::groups $body timing] {
                    set arc [dict create related_pin [liberty::attribute [lindex $timing 3] related_pin]]
                    foreach table {cell_rise cell_fall} {
                        set groups [liberty::groups [lindex $timing 3] $table]
                        if {[llength $groups] != 1} {
                            error "cell $name: pin [dict get $record name] has [llength $groups] $table tables"
                        }
                        dict set arc $table [liberty::table [lindex $groups 0]]
                    }
                    dict lappend record arcs $arc
                }
            }
            lappend pins $record
        }
        dict set result $name $pins
    }
    return $result
}

# Model text of one cell. Delays come from the first library; each
# must lie within the range of its table in every library.
proc verilog::model {cell libraries} {
    set pins [dict get [lindex $libraries 0] $cell]
    set ports [lmap pin $pins {dict get $pin name}]
    set lines {}
    lappend lines "// $cell.v : written by char/verilog.tcl from the agtile Liberty"
    lappend lines "`timescale 1ns/1ps"
    lappend lines "`celldefine"
    lappend lines "module $cell ([join $ports {, }]);"
    foreach pin $pins {
        lappend lines "  [dict get $pin direction] [dict get $pin name];"
    }
    set paths {}
    foreach pin $pins {
        if {[dict get $pin direction] ne "output"} {
            continue
        }
        set output [dict get $pin name]
        lappend lines "  assign $output = [expression [dict get $pin function]];"
        foreach arc [dict get $pin arcs] {
            set input [dict get $arc related_pin]
            set delays {}
            foreach table {cell_rise cell_fall} {
                set delay [format %.3f [middle [dict get $arc $table]]]
                foreach library $libraries {
                    set other [lsearch -inline -index 0 [lmap p [dict get $library $cell] {list [dict get $p name] $p}] $output]
                    set other_arc [lsearch -inline -index 0 [lmap a [dict get [lindex $other 1] arcs] {list [dict get $a related_pin] $a}] $input]
                    if {$other_arc eq ""} {
                        error "$cell: no $input to $output arc in every library"
                    }
                    lassign [range [dict get [lindex $other_arc 1] $table]] low high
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
    file mkdir $folder
    set written {}
    foreach cell [dict keys [lindex $libraries 0]] {
        foreach library [lrange $libraries 1 end] {
            if {![dict exists $library $cell]} {
                error "$cell is missing from a library"
            }
        }
        set path [file join $folder $cell.v]
        set handle [open $path.part w]
        puts -nonewline $handle [model $cell $libraries]
        close $handle
        file rename -force $path.part $path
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
