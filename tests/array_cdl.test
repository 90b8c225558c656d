# ------------------------------------------------------------------
# array_cdl.test : CDL of leaf cell arrays from their row plans
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases array]
set script [file join $root tech array_cdl.tcl]

close [file tempfile scratch agtile_array]
file delete $scratch
file mkdir $scratch

# runs the writer; returns {status text} with the written file or stderr
proc write_cdl {plan args} {
    set out [file join $::scratch out.cdl]
    file delete -force $out
    set status [catch {exec tclsh $::script $plan $out {*}$args} message]
    if {$status} {
        return [list 1 $message]
    }
    set handle [open $out r]
    set text [read $handle]
    close $handle
    return [list 0 $text]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------
# plans that write
# ------------------------------------------------------------------

test array_cdl-1.1 {two rows give the ports of each leaf in its order} -body {
    lassign [write_cdl [file join $cases two_rows.rows.tcl]] status text
    list $status [expr {$text eq [read_file [file join $cases two_rows.cdl]]}]
} -result {0 1}

test array_cdl-1.2 {committed tap array CDL equals its generator's output} -body {
    lassign [write_cdl [file join $root layout arrays ag_tap_array.rows.tcl]] status text
    list $status [expr {$text eq [read_file [file join $root schematic arrays ag_tap_array.cdl]]}]
} -result {0 1}

test array_cdl-1.3 {tap array has one instance for each placed cell} -body {
    lassign [write_cdl [file join $root layout arrays ag_tap_array.rows.tcl]] status text
    set taps 0
    set cells 0
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            incr cells
            if {[lindex $line end] eq "ag_tap"} {
                incr taps
            }
        }
    }
    list $cells $taps
} -result {65 18}

# ------------------------------------------------------------------
# plans and leaves that fail
# ------------------------------------------------------------------

test array_cdl-2.1 {missing plan fails} -body {
    write_cdl [file join $cases does_not_exist.rows.tcl]
} -match glob -result {1 {array_cdl: */does_not_exist.rows.tcl does not exist}}

test array_cdl-2.2 {cell with no schematic fails} -body {
    write_cdl [file join $cases unknown_cell.rows.tcl]
} -match glob -result {1 {array_cdl: ports: cannot read */ag_nocell.cdl}}

test array_cdl-2.3 {plan without rows fails} -body {
    write_cdl [file join $cases no_rows.rows.tcl]
} -match glob -result {1 {array_cdl: */no_rows.rows.tcl sets no 'rows'}}

test array_cdl-2.4 {row without orientation fails} -body {
    write_cdl [file join $cases garbled_row.rows.tcl]
} -match glob -result {1 {array_cdl: */garbled_row.rows.tcl: row '0 {ag_inv_1 ag_tap}' is not {index orientation cells}}}

test array_cdl-2.5 {leaf CDL without a .SUBCKT line fails} -body {
    write_cdl [file join $cases two_rows.rows.tcl] [file join $cases schematic]
} -match glob -result {1 {array_cdl: ports: no .subckt ag_inv_1 in */schematic/ag_inv_1.cdl}}

test array_cdl-2.6 {leaf CDL defining another cell fails} -body {
    write_cdl [file join $cases garbled_tap.rows.tcl] [file join $cases schematic]
} -match glob -result {1 {array_cdl: ports: no .subckt ag_tap in */schematic/ag_tap.cdl}}

test array_cdl-2.7 {failed run leaves no output behind} -body {
    write_cdl [file join $cases unknown_cell.rows.tcl]
    file exists [file join $::scratch out.cdl]
} -result 0

test array_cdl-2.8 {wrong argument count fails} -body {
    list [catch {exec tclsh $script} message] $message
} -result {1 {array_cdl: usage: tclsh tech/array_cdl.tcl PLAN OUT.cdl ?SCHEMATIC_FOLDER?}}

file delete -force $scratch
cleanupTests
