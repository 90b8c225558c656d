# ------------------------------------------------------------------
# tiehl.test : ag_tiehl start-up and leakage on its extracted netlist
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tech files.tcl]
source [file join $root char spice.tcl]
source [file join $root char pool.tcl]
source [file join $root char liberty.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

close [file tempfile scratch agtile_tiehl]
file delete $scratch
file mkdir $scratch

set netlist [file join $root build extracted ag_tiehl.spice]
set corners {
    tt {name tt process tt vdd 1.2  temp 25}
    ss {name ss process ss vdd 1.08 temp 125}
}

# One ngspice run of the cell from the given start (.ic of HI and LO,
# or none for a plain operating point). Returns HI, LO and the supply
# power (W) at its end.
proc run {name corner start} {
    set vdd [dict get $corner vdd]
    set lines [list "* ag_tiehl $name" [spice::header $corner] ".include $::netlist" \
                   "vvdd VDD 0 {vdd}" "vvss VSS 0 0" "xdut HI LO VDD VSS ag_tiehl"]
    if {$start eq ""} {
        lappend lines ".control" "set num_threads=1" "op" \
            "let power = -($vdd * i(vvdd))" \
            "echo \"result end hi=\$&v(hi) lo=\$&v(lo) power=\$&power\""
    } else {
        lassign $start high low
        lappend lines ".ic v(HI)=$high v(LO)=$low" \
            ".control" "set num_threads=1" "tran 1p 5n uic" \
            "let last = length(time) - 1" \
            "let hi_end = v(hi)\[last\]" "let lo_end = v(lo)\[last\]" \
            "let power = -($vdd * i(vvdd)\[last\])" \
            "echo \"result end hi=\$&hi_end lo=\$&lo_end power=\$&power\""
    }
    lappend lines ".endc" ".end"
    set folder [file join $::scratch $name]
    pool::run [list [list $name $folder [spice::prepare $folder [join $lines \n]\n]]] 1
    set row [lindex [spice::results [spice::log $folder]] 0]
    return [list [dict get $row hi] [dict get $row lo] [dict get $row power]]
}

# within 2 % of the rail that each output ties to
proc tied {levels vdd} {
    lassign $levels high low
    expr {$high > 0.98 * $vdd && $low < 0.02 * $vdd}
}

# ------------------------------------------------------------------
# start-up from the states where the holding pair is off
# ------------------------------------------------------------------

foreach {number corner_name} {1.1 tt 1.2 ss} {
    test tiehl-$number "HI low and LO high at the start recover at $corner_name" -body {
        set corner [dict get $corners $corner_name]
        tied [run start_$corner_name $corner [list 0 [dict get $corner vdd]]] [dict get $corner vdd]
    } -result 1
}

test tiehl-1.3 {both outputs mid-rail at the start recover at tt} -body {
    tied [run middle_tt [dict get $corners tt] {0.6 0.6}] 1.2
} -result 1

# ------------------------------------------------------------------
# leakage: Liberty against a plain operating point
# ------------------------------------------------------------------

# The characteriser settles the cell by a transient and passes its end
# as .nodeset to an .op; here a bare .op finds the state on its own.
test tiehl-2.1 {tt leakage of lib/ within 5 % of a plain operating point} -body {
    set library [liberty::read_library [file join $root lib agtile_tt_1p20V_25C.lib]]
    set cell [lindex [lsearch -inline -index 2 [liberty::groups [lindex $library 3] cell] ag_tiehl] 3]
    set listed [liberty::attribute $cell cell_leakage_power]
    lassign [run leakage_tt [dict get $corners tt] ""] high low power
    set simulated [expr {$power * 1e12}]
    list [tied [list $high $low] 1.2] [expr {abs($listed - $simulated) <= 0.05 * $simulated}] \
        [expr {$simulated > 1 && $simulated < 1000}]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
