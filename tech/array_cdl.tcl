#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# array_cdl.tcl : writes the CDL of a leaf cell array
# ------------------------------------------------------------------
# Usage: tclsh tech/array_cdl.tcl PLAN OUT.cdl ?SCHEMATIC_FOLDER?
# The netlist follows the array's row plan, not its layout. Supplies
# join every instance; each signal pin is a net of its own.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech files.tcl]
source [file join $root char deck.tcl]

proc fail {message} {
    puts stderr "array_cdl: $message"
    exit 1
}

# port order of a leaf cell, from its own CDL
proc leaf_ports {folder cell} {
    if {[catch {deck::ports [file join $folder $cell.cdl] $cell} ports]} {
        fail $ports
    }
    return $ports
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh tech/array_cdl.tcl PLAN OUT.cdl ?SCHEMATIC_FOLDER?"
}
lassign $argv plan out folder
if {$folder eq ""} {
    set folder [file join $root schematic]
}
if {![file exists $plan]} {
    fail "$plan does not exist"
}
if {[catch {source $plan} message]} {
    fail "$plan: $message"
}
foreach variable {name rows} {
    if {![info exists $variable]} {
        fail "$plan sets no '$variable'"
    }
}
set array $name

set lines {}
lappend lines "* [string repeat - 66]"
lappend lines "* $array.cdl : leaf cells of $array, written by tech/array_cdl.tcl"
lappend lines "* [string repeat - 66]"
lappend lines ".SUBCKT $array VDD VSS"
lappend lines "*.PININFO VDD:B VSS:B"
foreach row $rows {
    if {[llength $row] != 3} {
        fail "$plan: row '$row' is not {index orientation cells}"
    }
    lassign $row index orientation cells
    set position 0
    foreach cell $cells {
        set instance r${index}_$position
        set nets {}
        foreach port [leaf_ports $folder $cell] {
            if {$port in {VDD VSS}} {
                lappend nets $port
            } else {
                lappend nets ${instance}_$port
            }
        }
        lappend lines "X$instance [join $nets { }] $cell"
        incr position
    }
}
lappend lines ".ENDS $array"

if {[catch {files::write_text $out "[join $lines \n]\n"} message]} {
    fail $message
}
