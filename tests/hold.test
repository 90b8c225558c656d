# ------------------------------------------------------------------
# hold.test : hold bench decks, shifts and keeper resistance
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases hold]
set script [file join $root bench hold.tcl]
source $script

# The kit's .spiceinit loads the OSDI models from $PDK_ROOT.
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

close [file tempfile scratch agtile_hold]
file delete $scratch
file mkdir $scratch

proc case {name} {
    files::read_text [file join $::cases $name] case
}

# Shifts of the crafted run, clock high and rotation 0: flop 1 holds
# D 0, flop 2 holds D 1, flop 3 captured 0 and sees D 1, flop 4
# captured 1 and sees D 0.
proc shifts {settle run {vdd 1.2}} {
    hold::shifts [case $settle.log] [case $run.log] $vdd high 0
}

proc figures {settle run} {
    lindex [hold::figures [shifts $settle $run]] 0
}

proc worst {settle run} {
    hold::worst_words [lindex [hold::figures [shifts $settle $run]] 1]
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

test hold-1.1 {SB, RB, QI and QB are appended to the flop ports, continuation joined} -body {
    set text [hold::expose [case cells.spice]]
    list [hold::ports $text ag_ndetsaff] [hold::ports $text ag_dpg]
} -result {{D PULS Q VDD VSS SB RB QI QB} {CLK PULS VDD VSS}}

test hold-1.2 {the device lines of the netlist are kept} -body {
    set text [hold::expose [case cells.spice]]
    list [regexp -line {^X0 sb PULS as VSS sg13_lv_nmos ad=45f pd=0.68u w=0.5u l=0.13u$} $text] \
        [regexp -line {^C0 sb VSS 0.8f$} $text]
} -result {1 1}

test hold-1.3 {a netlist without ag_ndetsaff fails} -body {
    hold::expose [case no_ndetsaff.spice]
} -returnCodes error -result {no .subckt ag_ndetsaff in the netlist}

test hold-1.4 {a flop without an SB net fails, whatever its comments say} -body {
    hold::expose [case no_sb.spice]
} -returnCodes error -result {ag_ndetsaff has no net SB to probe}

test hold-1.5 {a netlist without ag_dpg fails} -body {
    hold::expose [regsub {\.subckt ag_dpg} [case cells.spice] {.subckt ag_pulse}]
} -returnCodes error -result {no .subckt ag_dpg in the netlist}

test hold-1.6 {a flop without a Q port fails} -body {
    hold::expose [regsub {D PULS Q\n} [case cells.spice] "D PULS QN\n"]
} -returnCodes error -result {ag_ndetsaff has no port Q}

test hold-1.7 {a missing netlist file fails} -body {
    hold::run $scratch header.spice [file join $cases missing.spice] 1.2
} -returnCodes error -match glob -result {netlist: cannot read */cases/hold/missing.spice}

# ------------------------------------------------------------------
# states and decks
# ------------------------------------------------------------------

test hold-2.1 {every flop sees each of the eight states exactly once} -body {
    set seen {}
    foreach run [hold::runs] {
        lassign $run name clock rotation
        for {set k 1} {$k <= 4} {incr k} {
            lappend seen [list $k $clock {*}[hold::state $rotation $k]]
        }
    }
    list [llength [hold::runs]] [llength $seen] [llength [lsort -unique $seen]]
} -result {8 32 32}

test hold-2.2 {levels the state gives each node} -body {
    lmap state {{0 0} {1 1} {0 1} {1 0}} {
        lassign $state captured data
        lmap node {SB RB QI QB} {hold::expected $node $captured $data}
    }
} -result {{1 0 0 1} {0 1 1 0} {1 1 0 1} {1 1 1 0}}

set text [hold::expose [case cells.spice]]

test hold-2.3 {a flop instance and its D source, final level as dc} -body {
    set deck [hold::settle_deck header.spice cells.spice $text high 0]
    list [regexp -line {^xflop3 D3 F3 Q3 VDD VSS SB3 RB3 QI3 QB3 ag_ndetsaff$} $deck] \
        [regexp -line {^vd3 D3 0 dc \{vdd\} pwl\(0 \{vdd\} 2e-09 \{vdd\} 2\.1e-09 0 4\.5e-09 0 4\.6e-09 \{vdd\}\)$} $deck] \
        [regexp -line {^vclk CLK 0 dc \{vdd\} pwl\(0 \{vdd\} 1e-09 \{vdd\} 1\.1e-09 0 3e-09 0 3\.1e-09 \{vdd\}\)$} $deck]
} -result {1 1 1}

test hold-2.4 {the clock stops low in the low runs} -body {
    regexp -line {^vclk CLK 0 dc 0 pwl\(0 0 1e-09 0 1\.1e-09 \{vdd\} 3e-09 \{vdd\} 3\.1e-09 0\)$} \
        [hold::settle_deck header.spice cells.spice $text low 2]
} -result 1

test hold-2.5 {the group uses the PULS wire of the pulse bench} -body {
    set deck [hold::settle_deck header.spice cells.spice $text high 0]
    list [llength [regexp -all -inline -line {^(rpin|rseg\d|cw\d|rvia\d)\s.*$} $deck]] \
        [regexp -line {^rvia4 W4 F4 6$} $deck]
} -result {28 1}

test hold-2.6 {one point without current and two for each of 16 nodes} -body {
    set deck [hold::hold_deck header.spice cells.spice $text high 0]
    list [regexp -all -line {^op$} $deck] \
        [regexp -line {^alter itest_sb1 dc = 1e-8$} $deck] \
        [regexp -line {^alter itest_sb1 dc = -1e-8$} $deck] \
        [regexp -line {^alter itest_sb1 dc = 0$} $deck] \
        [regexp -line {^\.include nodeset\.sp$} $deck]
} -result {33 1 1 1 1}

test hold-2.7 {settled voltages become .nodeset lines} -body {
    hold::nodeset "* Intermediate Transient Solution\n.ic v(sb1) = 1.2\n.ic v(xflop1.as) = -0.0125"
} -result ".nodeset v(sb1) = 1.2\n.nodeset v(xflop1.as) = -0.0125\n"

test hold-2.8 {a node file without .ic lines fails} -body {
    hold::nodeset "* Intermediate Transient Solution\n"
} -returnCodes error -result {no .ic line in the settled node voltages}

# ------------------------------------------------------------------
# shifts from crafted logs
# ------------------------------------------------------------------

test hold-3.1 {the largest of the crafted run, SB of flop 3} -body {
    figures settle run
} -result {shift_max_pct 0.0160 shift_c1_q0_d0_pct 0.0040 shift_c1_q0_d1_pct 0.0160 shift_c1_q1_d0_pct 0.0040 shift_c1_q1_d1_pct 0.0040}

test hold-3.2 {every node of every flop gives three shifts} -body {
    llength [shifts settle run]
} -result 48

test hold-3.3 {the larger of two shifts wins when it comes first} -body {
    list [dict get [figures settle larger_first] shift_max_pct] [worst settle larger_first]
} -result {0.0500 {largest shift: SB of flop 1, clock stopped high, D 0 captured, with the test current sourced into it, 1.2000 V to 1.2006 V}}

test hold-3.4 {the larger of two shifts wins when it comes last} -body {
    list [dict get [figures settle larger_last] shift_max_pct] [worst settle larger_last]
} -result {0.0500 {largest shift: QB of flop 4, clock stopped high, D 1 captured then changed to 0, with the test current sunk from it, 0.0000 V to -0.0006 V}}

test hold-3.5 {the largest per state follows the same shifts} -body {
    list [dict get [figures settle larger_first] shift_c1_q1_d0_pct] \
        [dict get [figures settle larger_last] shift_c1_q0_d0_pct]
} -result {0.0300 0.0300}

# The script reports the figure and signoff holds it to the row's
# limit of 10 % of vdd, so these compare the printed value with 10.
test hold-3.6 {a shift just past 10 % of vdd is reported over the limit} -body {
    set value [dict get [figures settle shift_over] shift_max_pct]
    list $value [expr {$value > 10}]
} -result {10.0100 1}

test hold-3.7 {a shift just under 10 % of vdd is reported under the limit} -body {
    set value [dict get [figures settle shift_under] shift_max_pct]
    list $value [expr {$value > 10}]
} -result {9.9900 0}

test hold-3.8 {a point without current at half rail counts as a shift of about half vdd} -body {
    list [dict get [figures settle stored_half_rail] shift_max_pct] [worst settle stored_half_rail]
} -result {50.0040 {largest shift: QI of flop 3, clock stopped high, D 0 captured then changed to 1, with the test current sunk from it, 0.6000 V to 0.0000 V}}

test hold-3.9 {a move from the settled level without current is a shift} -body {
    set moved [lmap shift [shifts settle stored_half_rail] {
        if {[dict get $shift direction] ne "none" || [dict get $shift shift_pct] < 1} continue
        format "%s %s %.4f" [dict get $shift node] [dict get $shift flop] [dict get $shift shift_pct]
    }]
} -result {{QI 3 50.0000}}

# ------------------------------------------------------------------
# logs that must fail
# ------------------------------------------------------------------

test hold-4.1 {a settled level at half rail fails} -body {
    shifts settled_half_rail run
} -returnCodes error -result {QI of flop 3 settled at 0.6000 V with clock stopped high, D 0 captured then changed to 1, not within 10 % of 0 V, so the state was not set}

# SB and RB are measured against the rail of the state, so a floating
# node left at the wrong rail by the settling run is a shift, not an
# unset state
test hold-4.2 {SB settled at the wrong rail is measured, not refused} -body {
    llength [shifts settled_wrong_rail run]
} -result 48

test hold-4.3 {PULS settled above 10 % of vdd fails} -body {
    shifts settled_puls_high run
} -returnCodes error -result {PULS of flop 2 settled at 0.1900 V with clock stopped high, D 1 captured, not within 10 % of ground}

test hold-4.4 {a settling transient that stopped early fails} -body {
    shifts settled_early run
} -returnCodes error -result {the settling transient ended at 3.215E-09 s, not at 6.5e-9 s}

test hold-4.5 {a garbled field fails} -body {
    shifts settle garbled_field
} -returnCodes error -result {results: level is '1.2OOOO', not a finite number, in 'result sink_qi2 level=1.2OOOO drop=4.815E-05'}

test hold-4.6 {an unfinished log fails} -body {
    shifts settle unfinished
} -returnCodes error -result {no level of QB in flop 4 with the test current sunk}

test hold-4.7 {a point that did not converge fails} -body {
    shifts settle op_failed
} -returnCodes error -result {results: ngspice reported: Warning: Dynamic gmin stepping failed}

test hold-4.8 {a row without its drop from VDD fails} -body {
    shifts settle no_drop
} -returnCodes error -result {result sink_rb2 has no drop}

test hold-4.9 {a result for a node the deck does not have fails} -body {
    shifts settle unknown_node
} -returnCodes error -result {unexpected results source_rb5}

test hold-4.10 {logs of another supply fail} -body {
    shifts settle run 1.08
} -returnCodes error -result {result settled_f1 gives a supply of 1.2000 V, not 1.08 V}

test hold-4.11 {an empty log fails} -body {
    hold::shifts "" [case run.log] 1.2 high 0
} -returnCodes error -result {results: the run printed no result line}

test hold-4.12 {a missing log fails} -body {
    shifts settle missing
} -returnCodes error -match glob -result {case: cannot read */cases/hold/missing.log}

test hold-4.13 {a vdd that is not a number fails} -body {
    shifts settle run 1.2V
} -returnCodes error -result {vdd '1.2V' is not a positive number}

test hold-4.14 {no shift at all fails} -body {
    hold::figures {}
} -returnCodes error -result {no shift to report}

# ------------------------------------------------------------------
# command as signoff runs it
# ------------------------------------------------------------------

proc command {netlist environment} {
    set folder [file join $::scratch command]
    file delete -force $folder
    file mkdir $folder
    files::write_text [file join $folder header.spice] "* header\n"
    set code [catch {
        exec env -u SIGNOFF_VDD SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $folder header.spice] \
            SIGNOFF_NETLIST=[file join $::cases $netlist] {*}$environment \
            [info nameofexecutable] $::script 2>@1
    } output]
    return [list $code $output]
}

test hold-5.1 {the command fails on a netlist without ag_ndetsaff and prints no figure} -body {
    command no_ndetsaff.spice {SIGNOFF_VDD=1.2}
} -result {1 {hold: no .subckt ag_ndetsaff in the netlist
child process exited abnormally}}

test hold-5.2 {the command fails without SIGNOFF_VDD} -body {
    command cells.spice {}
} -result {1 {hold: SIGNOFF_VDD is not set
child process exited abnormally}}

test hold-5.3 {the command fails when ngspice cannot run the decks} -body {
    lassign [command cells.spice {SIGNOFF_VDD=1.2 AGTILE_JOBS=2}] code output
    list $code [string match "hold: pool: 8 of 8 jobs failed:*" $output] [string match "*=*" $output]
} -result {1 1 0}

# ------------------------------------------------------------------
# hand comparison, keeper output resistance
# ------------------------------------------------------------------

# In state c1_q0_d1 (flop 3 of run high_1) SB is held at VDD by the
# long-L pMOS gated by QI alone, so sinking the test current from SB
# must move it by the current times that device's output resistance.
# A separate run biases the device as in the state and reads the
# slope of its current over the last few mV of Vds. Both runs use the
# extracted netlists at tt.

set run       [file join $root build run hold_test-[pid]]
set extracted [file join $root build extracted]
set delta     2e-3

# The pMOS of the flop with gate QI between SB and VDD, as its X line
# split into drain, gate, source, bulk, model and parameters.
proc keeper {text} {
    set lines [hold::lines $text]
    lassign [hold::find_subckt $lines ag_ndetsaff] first last
    set found {}
    foreach line [lrange $lines $first+1 $last-1] {
        if {![string match -nocase x* [lindex $line 0]] || [llength $line] < 6} {
            continue
        }
        lassign [lmap token [lrange $line 1 4] {string toupper $token}] drain gate source bulk
        set pair [lsort [list $drain $source]]
        if {$gate eq "QI" && $pair eq {SB VDD} && [string match *pmos [lindex $line 5]]} {
            lappend found [lrange $line 1 end]
        }
    }
    if {[llength $found] != 1} {
        error "keeper: [llength $found] pMOS devices with gate QI between SB and VDD"
    }
    return [lindex $found 0]
}

proc keeper_deck {header device vdd sb q} {
    global delta
    set terminals [lmap token [lrange $device 0 3] {
        dict get {SB SB QI GATE VDD VDD} [string toupper $token]
    }]
    set lines [list "* SB keeper output resistance" $header \
        "vvdd VDD 0 $vdd" "vgate GATE 0 dc $q" "vsb SB 0 dc $sb" \
        "xkeeper [join $terminals] [join [lrange $device 4 end]]" \
        ".control" "set num_threads=1"]
    foreach name {near far} offset [list 0 $delta] {
        lappend lines "alter vsb dc = [expr {$sb - $offset}]" "op" \
            "let current_$name = i(vsb)" \
            "echo \"result $name current=\$&current_$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc hand_compare {} {
    global run extracted delta
    set netlist [file join $run cells.spice]
    set text ""
    foreach cell {ag_dpg ag_ndetsaff} {
        set path [file join $extracted $cell.spice]
        if {![file readable $path]} {
            error "no extracted netlist $path"
        }
        append text [files::read_text $path hand] \n
    }
    file delete -force $run
    files::write_text $netlist $text
    set corner [dict get [spice::corners] tt]
    set vdd [dict get $corner vdd]
    set header [spice::header $corner]
    files::write_text [file join $run header.spice] $header\n

    # bench run with the state, clock high
    set shifts [hold::run $run [file join $run header.spice] $netlist $vdd high_1]
    set shift ""
    foreach record $shifts {
        if {[dict get $record node] eq "SB" && [dict get $record direction] eq "sink"
            && [dict get $record captured] == 0 && [dict get $record data] == 1} {
            set shift $record
        }
    }
    set rows [hold::rows [spice::log [file join $run high_1]]]
    set flop [dict get $shift flop]
    set sb [dict get $rows stored_sb$flop level]
    set q  [dict get $rows stored_qi$flop level]

    # keeper alone
    set folder [file join $run keeper]
    set command [spice::prepare $folder [keeper_deck $header [keeper $text] $vdd $sb $q]]
    pool::run [list [list keeper $folder $command]] 1
    set currents [dict create]
    foreach row [spice::results [spice::log $folder]] {
        dict set currents [dict get $row name] [dict get $row current]
    }
    set resistance [expr {$delta / abs([dict get $currents far] - [dict get $currents near])}]
    set expected_pct [expr {100.0 * $hold::current * $resistance / $vdd}]
    return [dict create shift_pct [dict get $shift shift_pct] resistance $resistance \
                expected_pct $expected_pct ratio [expr {[dict get $shift shift_pct] / $expected_pct}]]
}

test hold-6.1 {SB shift at tt is within 25 % of test current times keeper resistance} -body {
    set compared [hand_compare]
    set ratio [dict get $compared ratio]
    expr {abs($ratio - 1) <= 0.25 ? "within 25 %" : "ratio $ratio: $compared"}
} -result {within 25 %}

file delete -force $scratch
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $run
}
cleanupTests
