# ------------------------------------------------------------------
# dpg_pulse.test : ag_dpg pulse measurement and chain delay check
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases dpg]
set script [file join $root bench dpg_pulse.tcl]
source $script
source [file join $root char spice.tcl]
source [file join $root char pool.tcl]

# The kit's .spiceinit loads the OSDI models from $PDK_ROOT.
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

close [file tempfile scratch agtile_dpg_pulse]
file delete $scratch
file mkdir $scratch

proc figures {case} {
    dict get [dpg_pulse::measure [file join $::cases $case.txt] 1.2] figures
}

# ------------------------------------------------------------------
# crafted waveforms
# ------------------------------------------------------------------

test dpg_pulse-1.1 {full pulses after all four edges} -body {
    figures good
} -result {peak_min_pct 100.00 width_rise_ps 300.0 width_fall_ps 300.0 rest_max_pct 0.000}

test dpg_pulse-1.2 {every edge gives a pulse at the pin and at each flop} -body {
    set pulses [dict get [dpg_pulse::measure [file join $cases good.txt] 1.2] pulses]
    list [llength $pulses] [lsort -unique [lmap pulse $pulses {dict get $pulse node}]] \
        [lmap pulse $pulses {if {[dict get $pulse node] ne "v(puls)"} continue; list [dict get $pulse edge] [dict get $pulse direction]}]
} -result {20 {v(f1) v(f2) v(f3) v(f4) v(puls)} {{1 rise} {2 fall} {3 rise} {4 fall}}}

test dpg_pulse-1.3 {a rest level just past 10 % of vdd scores a peak of 0} -body {
    figures rest_over
} -result {peak_min_pct 0.00 width_rise_ps 300.0 width_fall_ps 300.0 rest_max_pct 10.008}

test dpg_pulse-1.4 {a rest level just under 10 % of vdd counts from the rest level} -body {
    figures rest_under
} -result {peak_min_pct 90.01 width_rise_ps 300.0 width_fall_ps 300.0 rest_max_pct 9.992}

test dpg_pulse-1.5 {a peak just under 95 % at the far flop} -body {
    dict get [figures peak_under] peak_min_pct
} -result 94.99

test dpg_pulse-1.6 {a peak just over 95 % at the far flop} -body {
    dict get [figures peak_over] peak_min_pct
} -result 95.01

test dpg_pulse-1.7 {the lower peak wins when it follows a rising edge} -body {
    dict get [figures peak_rise_low] peak_min_pct
} -result 95.83

test dpg_pulse-1.8 {the lower peak wins when it follows a falling edge} -body {
    dict get [figures peak_fall_low] peak_min_pct
} -result 95.83

# The narrow pulse at the pin in the first file must not count, since
# only the far flop sets the widths.
test dpg_pulse-1.9 {narrowest widths, rising one late and falling one early} -body {
    dict filter [figures width_late_rise] key width_*
} -result {width_rise_ps 266.7 width_fall_ps 200.0}

test dpg_pulse-1.10 {narrowest widths, rising one early and falling one late} -body {
    dict filter [figures width_early_rise] key width_*
} -result {width_rise_ps 266.7 width_fall_ps 200.0}

# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

test dpg_pulse-2.1 {a missing file fails} -body {
    figures missing
} -returnCodes error -match glob -result {waveform: cannot read */cases/dpg/missing.txt}

test dpg_pulse-2.2 {an empty file fails} -body {
    figures empty
} -returnCodes error -match glob -result {*/empty.txt is empty}

test dpg_pulse-2.3 {a field that is not a number fails} -body {
    figures garbled_field
} -returnCodes error -match glob -result {*/garbled_field.txt:12: garbled line, '3.OOOOOOOe-01' is not a finite number}

test dpg_pulse-2.4 {a line with a field missing fails} -body {
    figures garbled_short
} -returnCodes error -match glob -result {*/garbled_short.txt:21: garbled line, 6 fields for 7 columns}

test dpg_pulse-2.5 {a missing flop column fails} -body {
    figures no_f3
} -returnCodes error -match glob -result {*/no_f3.txt has no column v(f3)}

test dpg_pulse-2.6 {three CLK edges where the deck makes four fail} -body {
    figures three_edges
} -returnCodes error -match glob -result {*/three_edges.txt: 3 CLK edges at 50 % of vdd, not 4}

test dpg_pulse-2.7 {a vdd that is not a number fails} -body {
    dpg_pulse::measure [file join $cases good.txt] 1.2V
} -returnCodes error -result {vdd '1.2V' is not a positive number}

# ------------------------------------------------------------------
# post script as signoff runs it
# ------------------------------------------------------------------

proc post {case environment} {
    set folder [file join $::scratch post $case]
    file mkdir $folder
    if {[file exists [file join $::cases $case.txt]]} {
        file copy -force [file join $::cases $case.txt] [file join $folder dpg_pulse.txt]
    }
    set code [catch {
        exec env -u SIGNOFF_VDD SIGNOFF_DIR=$folder {*}$environment [info nameofexecutable] $::script 2>@1
    } output]
    return [list $code $output]
}

test dpg_pulse-3.1 {the post script prints its four figures} -body {
    post good {SIGNOFF_VDD=1.2}
} -result {0 {peak_min_pct = 100.00
width_rise_ps = 300.0
width_fall_ps = 300.0
rest_max_pct = 0.000}}

test dpg_pulse-3.2 {the post script fails without SIGNOFF_VDD} -body {
    post good {}
} -result {1 {dpg_pulse: SIGNOFF_VDD is not set
child process exited abnormally}}

test dpg_pulse-3.3 {the post script fails on a garbled file and prints no figure} -body {
    lassign [post garbled_short {SIGNOFF_VDD=1.2}] code output
    list $code [string match "dpg_pulse: *garbled line*" $output] [string match "*=*" $output]
} -result {1 1 0}

test dpg_pulse-3.4 {the post script fails when the run wrote no waveform} -body {
    lassign [post missing {SIGNOFF_VDD=1.2}] code output
    list $code [string match "dpg_pulse: waveform: cannot read */dpg_pulse.txt*" $output]
} -result {1 1}

# ------------------------------------------------------------------
# second simulation, chain delay against pulse width
# ------------------------------------------------------------------

# The pulse lasts from the XNOR seeing the CLK edge to it seeing CLKD
# follow, so its width at the far flop must be close to the sum of the
# three chain stage delays for the same edge. A separate run of the
# same deck measures the stages on the internal nets N1, N2 and CLKD.
# Both runs use the extracted netlist, which keeps the schematic's
# net names.

# Each tclsh gets its own run folder, kept when a test fails, so two
# test runs at once never delete each other's runs.
set run     [file join $root build run dpg_pulse_test-[pid]]
set netlist [file join $root build extracted ag_dpg.spice]
set tt      [dict get [spice::corners] tt]

# a deck with the corner header and netlist after its title and banner
proc with_header {deck corner netlist} {
    set lines [split $deck \n]
    set index 0
    while {[string index [lindex $lines $index] 0] eq "*"} {
        incr index
    }
    return [join [linsert $lines $index "" [spice::header $corner] ".include $netlist"] \n]
}

# The bench deck with its control block replaced by stage delay
# measures over the same transient. Edge k of CLK is count (k + 1) / 2
# of its direction, and N1 and CLKD move the other way.
proc chain_deck {deck} {
    if {![regexp -line {^tran .*$} $deck tran]} {
        error "chain_deck: the bench deck has no tran line"
    }
    set control [list ".control" "set num_threads=1" $tran "let half = v(vdd)\[0\] / 2"]
    for {set edge 1} {$edge <= $dpg_pulse::edges} {incr edge} {
        set count [expr {($edge + 1) / 2}]
        lassign [expr {$edge % 2 ? {rise fall} : {fall rise}}] same other
        foreach {stage from from_edge to to_edge} [list \
            clk_n1  v(clk)     $same  v(xdut.n1)   $other \
            n1_n2   v(xdut.n1) $other v(xdut.n2)   $same \
            n2_clkd v(xdut.n2) $same  v(xdut.clkd) $other] {
            lappend control "meas tran ${stage}_$edge trig $from val=\$&half $from_edge=$count targ $to val=\$&half $to_edge=$count"
        }
        lappend control "echo \"result edge number=$edge clk_n1=\$&clk_n1_$edge n1_n2=\$&n1_n2_$edge n2_clkd=\$&n2_clkd_$edge\""
    }
    lappend control ".endc"
    set start [string first "\n.control\n" $deck]
    set end [string first "\n.endc\n" $deck]
    if {$start < 0 || $end < $start} {
        error "chain_deck: the bench deck has no control block"
    }
    return [string replace $deck $start+1 $end+5 [join $control \n]]
}

# runs the bench and the chain deck side by side
proc simulate {} {
    global run netlist tt
    if {![file readable $netlist]} {
        error "simulate: no extracted netlist $netlist"
    }
    file delete -force $run
    file mkdir $run

    set deck [with_header [files::read_text [file join $::root bench dpg_pulse.sp] test] $tt $netlist]
    set jobs {}
    foreach {name text} [list bench $deck chain [chain_deck $deck]] {
        set folder [file join $run $name]
        lappend jobs [list $name $folder [spice::prepare $folder $text]]
    }
    pool::run $jobs 2

    set chain [dict create]
    foreach row [spice::results [spice::log [file join $run chain]]] {
        dict set chain [expr {int([dict get $row number])}] \
            [expr {[dict get $row clk_n1] + [dict get $row n1_n2] + [dict get $row n2_clkd]}]
    }
    set pulses [dict get [dpg_pulse::measure [file join $run bench dpg_pulse.txt] [dict get $tt vdd]] pulses]
    return [list $chain $pulses]
}

# The narrowest far flop pulse after edges of one direction, against
# the chain delay of that same edge, as a ratio.
proc width_to_chain {simulated direction} {
    lassign $simulated chain pulses
    set narrowest {}
    foreach pulse $pulses {
        if {[dict get $pulse node] ne $dpg_pulse::far || [dict get $pulse direction] ne $direction} {
            continue
        }
        if {$narrowest eq "" || [dict get $pulse width] < [lindex $narrowest 1]} {
            set narrowest [list [dict get $pulse edge] [dict get $pulse width]]
        }
    }
    lassign $narrowest edge width
    return [expr {$width / [dict get $chain $edge]}]
}

test dpg_pulse-4.1 {bench and chain runs at tt finish} -body {
    set simulated [simulate]
    list [dict size [lindex $simulated 0]] [llength [lindex $simulated 1]]
} -result {4 20}

foreach direction {rise fall} number {2 3} {
    test dpg_pulse-4.$number "narrowest pulse after a CLK $direction is within 25 % of the chain delay at tt" -body {
        set ratio [width_to_chain $simulated $direction]
        expr {abs($ratio - 1) <= 0.25 ? "within 25 %" : "ratio $ratio"}
    } -result {within 25 %}
}

file delete -force $scratch
if {$tcltest::numTests(Failed) == 0} {
    file delete -force $run
}
cleanupTests
