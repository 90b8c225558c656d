# ------------------------------------------------------------------
# pass_stacks.test : pass stack study, netlist copies and its tables
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

# char.tcl, which the study sources, sets its own ::here
set tests [file dirname [file normalize [info script]]]
source [file join $tests .. doc pass_stacks.tcl]
set here  $tests
set root  [file dirname $here]
set cases [file join $here cases pass_stacks]

close [file tempfile scratch agtile_pass_stacks]
file delete $scratch
file mkdir $scratch

set corners [spice::corners]
set tt [dict get $corners tt]

proc case {name} {
    return [files::read_text [file join $::cases $name.spice]]
}

# ------------------------------------------------------------------
# stacks by connectivity
# ------------------------------------------------------------------

proc names {stack} {
    lmap device [dict get $stack devices] {dict get $device name}
}

test pass_stacks-1.1 {each stack is found from its latch node, over a continuation line} -body {
    set parsed [stacks::parse [case two_stacks] tiny]
    lmap node {Q QB} {
        set stack [stacks::find $parsed PULS $node]
        list [names $stack] [dict get $stack middle] [dict get $stack data]
    }
} -result {{{X2 X1} aq D} {{MN4 MN3} aqb db}}

test pass_stacks-1.2 {node names are matched without regard to case} -body {
    names [stacks::find [stacks::parse [case two_stacks] tiny] puls qB]
} -result {MN4 MN3}

test pass_stacks-1.3 {a latch node that no PULS device reaches fails} -body {
    stacks::find [stacks::parse [case no_stack] tiny] PULS Q
} -returnCodes error -result {find: no device gated by PULS has a channel terminal on Q, not one}

test pass_stacks-1.4 {two stacks into the same node fail} -body {
    stacks::find [stacks::parse [case stack_twice] tiny] PULS Q
} -returnCodes error -result {find: 2 devices (X2, X10) gated by PULS have a channel terminal on Q, not one}

test pass_stacks-1.5 {two PULS devices after the node side device fail} -body {
    stacks::find [stacks::parse [case inner_twice] tiny] PULS Q
} -returnCodes error -result {find: 2 devices (X1, X9) gated by PULS follow X2 on aq, not one}

test pass_stacks-1.6 {a middle node that reaches a third device is no stack of two} -body {
    stacks::find [stacks::parse [case middle_shared] tiny] PULS Q
} -returnCodes error -result {find: aq between X2 and X1 also reaches MN9, so they are not a stack of two}

test pass_stacks-1.7 {the other stack of a netlist with a doubled one is still found} -body {
    names [stacks::find [stacks::parse [case stack_twice] tiny] PULS QB]
} -result {MN4 MN3}

# ------------------------------------------------------------------
# garbled netlists
# ------------------------------------------------------------------

test pass_stacks-2.1 {a device line with three nodes fails} -body {
    stacks::parse [case three_nodes] tiny
} -returnCodes error -result {parse: line 11: MN6 has 3 nodes and a model, not four nodes and a model}

test pass_stacks-2.2 {a subcircuit without .ends fails} -body {
    stacks::parse [case no_ends] tiny
} -returnCodes error -result {parse: the subcircuit tiny has no .ends}

test pass_stacks-2.3 {an element the reader does not take fails} -body {
    stacks::parse [case unknown_element] tiny
} -returnCodes error -result {parse: line 14: cannot read 'L1 Q VSS 1n'}

test pass_stacks-2.4 {two subcircuits of the cell's name fail} -body {
    stacks::parse [case twice_defined] tiny
} -returnCodes error -result {parse: 2 subcircuits named tiny, not one}

test pass_stacks-2.5 {a netlist without the cell fails} -body {
    stacks::parse [case two_stacks] ag_ndetsaff
} -returnCodes error -result {parse: 0 subcircuits named ag_ndetsaff, not one}

test pass_stacks-2.6 {the copy without a stack refuses a garbled netlist} -body {
    stacks::without [case three_nodes] tiny PULS Q
} -returnCodes error -result {parse: line 11: MN6 has 3 nodes and a model, not four nodes and a model}

# ------------------------------------------------------------------
# copies
# ------------------------------------------------------------------

# Each expected copy was written from two_stacks.spice with its stack's
# lines struck out, and the tie where the middle node keeps capacitors.
test pass_stacks-3.1 {without the Q stack: its three lines go, the tie takes their place} -body {
    string equal [stacks::without [case two_stacks] tiny PULS Q] [case two_stacks_without_Q]
} -result 1

test pass_stacks-3.2 {without the QB stack: its two lines go, and nothing else changes} -body {
    string equal [stacks::without [case two_stacks] tiny PULS QB] [case two_stacks_without_QB]
} -result 1

test pass_stacks-3.3 {a copy differs from its source in the stack's lines alone} -body {
    set source [split [case two_stacks] \n]
    set copy [split [stacks::without [case two_stacks] tiny PULS QB] \n]
    list [expr {[llength $source] - [llength $copy]}] \
        [lmap line $source {if {$line in $copy} continue; set line}] \
        [lmap line $copy {if {$line in $source} continue; set line}]
} -result {2 {{MN3 db PULS aqb VSS sg13_lv_nmos w=0.5u l=0.13u} {MN4 aqb PULS qb VSS sg13_lv_nmos w=0.5u l=0.13u}} {}}

test pass_stacks-3.4 {the copy keeps every capacitor, on the orphaned node too} -body {
    lmap line [split [stacks::without [case two_stacks] tiny PULS Q] \n] {
        if {![string match C* $line]} continue
        set line
    }
} -result {{C0 aq VSS 1e-17} {C1 Q aq 2e-18} {C2 Q VSS 3e-15}}

test pass_stacks-3.5 {the copy refuses a missing stack} -body {
    stacks::without [case no_stack] tiny PULS Q
} -returnCodes error -result {find: no device gated by PULS has a channel terminal on Q, not one}

test pass_stacks-3.6 {the metered copy puts a 0 V source at both ends of each stack} -body {
    lassign [stacks::metered [case two_stacks] tiny PULS {Q QB}] text meters
    list [string equal $text [case two_stacks_metered]] $meters
} -result {1 {Q {latch {source Vmeter_Q_latch node Q} data {source Vmeter_Q_data node D}} QB {latch {source Vmeter_QB_latch node qb} data {source Vmeter_QB_data node db}}}}

test pass_stacks-3.7 {the metered copy refuses a stack whose bulk is not VSS} -body {
    stacks::metered [case pmos_stack] tiny PULS {Q QB}
} -returnCodes error -result {metered: the bulk of X2 is VDD, not VSS, so the power at the stack's two ends is not all it takes}

# ------------------------------------------------------------------
# run results
# ------------------------------------------------------------------

proc log_folder {name log} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::cases $log] [file join $folder run.log]
    return $folder
}

# state 0: 1.2 V x 2.5 pA into the Q stack, 1.2 V x 2 pA into the QB one
# state 1: 1.2 V x 1.5 pA, and 1.2 V x (0.4 + 0.1) pA
test pass_stacks-4.1 {the power in each stack is voltage times current at both of its ends} -body {
    lassign [stacks::meter_results [log_folder meter meter_op.out] {Q QB}] powers taken
    list [lmap value $powers {format %.4g $value}] [lmap state $taken {lmap value $state {format %.4g $value}}]
} -result {{290 310} {{3 2.4} {1.8 0.6}}}

test pass_stacks-4.2 {a meter line short of a field fails} -body {
    stacks::meter_results [log_folder meter_short meter_op_short.out] {Q QB}
} -returnCodes error -match glob -result {*/meter_short: meter1 has no amps_1_data}

test pass_stacks-4.3 {PULS to Q is read in ps, and a level short of its rail is reported} -body {
    lassign [stacks::delays [log_folder arc arc_point.out] $tt ag_ndetsaff] rise fall unsettled
    list [format %.4g $rise] [format %.4g $fall] $unsettled
} -result {302.6 345.4 {{t4 0.0258 0}}}

test pass_stacks-4.4 {the standby states put data unlike the stored level first} -body {
    stacks::standby ag_ndetsaff
} -result {{1 0 1} {2 1 0} {0 0 0} {3 1 1}}

# A capture search of data rise at tt on a 0.12 ns ramp, and a run
# folder of its first step with the two tries given.
proc capture_search {} {
    char::latch_search $::tt ag_ndetsaff none.spice capture rise 0.12 0.01 [char::ramp_shape 0.0 1.0]
}

set capture_key {extracted tt ag_ndetsaff capture rise ramp 0.12 0.01}

proc first_step {name bottom top} {
    set run [file join $::scratch $name]
    set tries [char::latch_folder [stacks::search_folder $run $::capture_key] \
                   [lrange $::capture_key 1 5] 0]
    file mkdir $tries
    set search [capture_search]
    set lines {}
    set index 0
    foreach value [char::latch_values $search] wave [list $bottom $top] {
        lappend lines "result try index=$index value=[format %.9g [expr {$value * 1e-9}]]"
        file copy -force [file join $::cases $wave.txt] [file join $tries try$index.txt]
        incr index
    }
    files::write_text [file join $tries run.log] \
        [string map [list @RESULTS@ [join $lines \n]] [files::read_text [file join $::cases tries.out]]]
    return $run
}

test pass_stacks-5.1 {a search that captures at its bottom ends there, marked as a floor} -body {
    set run [first_step floor capture_taken capture_taken]
    set search [dict get [stacks::search_step $run [dict create $capture_key [capture_search]]] $capture_key]
    list [format %.4g [dict get $search high]] [dict get $search floor] [char::latch_done $search]
} -result {0.21 1 1}

test pass_stacks-5.2 {a search whose bottom misses goes on as the characteriser's} -body {
    set run [first_step bisect capture_missed capture_taken]
    set search [dict get [stacks::search_step $run [dict create $capture_key [capture_search]]] $capture_key]
    list [dict exists $search floor] [dict get $search step] [format %.4g [dict get $search low]] [format %.4g [dict get $search high]]
} -result {0 1 0.21 0.8}

test pass_stacks-5.3 {a bottom that captures while the top misses fails} -body {
    stacks::search_step [first_step upside capture_taken capture_missed] [dict create $capture_key [capture_search]]
} -returnCodes error -match glob -result {*/capture_rise_ramp_0: capture of data rise at enable slew 0.12 ns, data slew 0.01 ns: the top of the search, 0.8 ns, fails}

test pass_stacks-5.4 {a try that starts from the other level fails} -body {
    stacks::search_step [first_step flipped capture_other_start capture_taken] [dict create $capture_key [capture_search]]
} -returnCodes error -match glob -result {*/capture_rise_ramp_0: try 0 starts with the output at 1.2 V, not at the stored level 0 V}

test pass_stacks-5.5 {the window is the longer over both ramps, and a floor only marks the longer} -body {
    set searches [dict create \
        {x tt ag_ndetsaff capture rise ramp 0.01 0.01} [dict merge [capture_search] {step 8 low 0.2 high 0.23}] \
        {x tt ag_ndetsaff capture rise ramp 0.12 0.01} [dict merge [capture_search] {step 8 low 0.21 high 0.21 floor 1}] \
        {x tt ag_ndetsaff capture fall ramp 0.01 0.01} [dict merge [capture_search] {step 8 low 0.15 high 0.16}] \
        {x tt ag_ndetsaff capture fall ramp 0.12 0.01} [dict merge [capture_search] {step 8 low 0.21 high 0.21 floor 1}]]
    lmap item [stacks::windows $searches] {lmap value $item {format %.4g $value}}
} -result {{230 0} {210 1} 30}

# ------------------------------------------------------------------
# the check against the power in the stack
# ------------------------------------------------------------------

test pass_stacks-6.1 {a saving within 2 % of the stack's power agrees} -body {
    list [stacks::agree 2.95 2.90] [stacks::agree 19.21 19.29] [stacks::agree 0.01 0.0]
} -result {1 1 1}

test pass_stacks-6.2 {a saving of twice or half the power, or of the other sign, fails} -body {
    list [stacks::agree 5.80 2.90] [stacks::agree 1.45 2.90] [stacks::agree -2.90 2.90] [stacks::agree 0.05 0.0]
} -result {0 0 0 0}

# ------------------------------------------------------------------
# tables
# ------------------------------------------------------------------

# every figure of its own value, so a figure in the wrong column shows
proc figures {} {
    dict create \
        {extracted tt} {rise 301.04 fall 342.06 unsettled {} capture_rise {237.7 0} capture_fall {238.8 0}
                        leakage {1.111 2.222 3.333 4.444 5.555 6.666}} \
        {{without Q stack} tt} {rise 367.8 fall 392.0 unsettled {{t4 0.0258 0}} capture_rise {260.7 0}
                        capture_fall {210.0 1} leakage {11.11 22.22 33.33 44.44 55.55 66.66}}
}

proc setup {} {
    dict create source build/extracted/ag_ndetsaff.spice nodes {Q QB} \
        without_first build/pass_stacks/ag_ndetsaff_without_Q.spice \
        without_second build/pass_stacks/ag_ndetsaff_without_QB.spice \
        removed {X28 and X0 into Q, X18 and X17 into QB} enable_slew 0.12 load 0.03 resolution 5.9 \
        vdds {tt 1.2 ss 1.08}
}

proc report_lines {} {
    split [stacks::report [setup] [figures] {{tt Q 1 2.902 2.9016} {tt QB 0 0.0 0.0004}}] \n
}

test pass_stacks-7.1 {the text opens with its generator and the netlists it read} -body {
    lindex [report_lines] 0
} -match glob -result {Generated by doc/pass_stacks.tcl (make pass-stacks) from build/extracted/ag_ndetsaff.spice (*build/pass_stacks/ag_ndetsaff_without_Q.spice*build/pass_stacks/ag_ndetsaff_without_QB.spice*}

test pass_stacks-7.2 {each timing figure stands in its own column} -body {
    lsearch -all -inline -regexp [report_lines] {^\| (extracted|without Q stack) +\| tt +\| +[0-9]+\.[0-9] \|}
} -result {{| extracted       | tt     |               301.0 |               342.1 |                       237.7 |                      238.8 |} {| without Q stack | tt     |               367.8 |               392.0 |                       260.7 |                    ≤ 210.0 |}}

test pass_stacks-7.3 {the leakage states run D 0 Q 1, D 1 Q 0, D 0 Q 0, D 1 Q 1} -body {
    lsearch -all -inline -regexp [report_lines] {^\| (netlist +\| corner +\| D|extracted +\| tt +\| +[0-9]+\.[0-9]{2} )}
} -result {{| netlist         | corner | D 0, Q 1 (pW) | D 1, Q 0 (pW) | D 0, Q 0 (pW) | D 1, Q 1 (pW) |} {| extracted       | tt     |          2.22 |          3.33 |          1.11 |          4.44 |}}

test pass_stacks-7.4 {the check rows name the stack and the state by its levels} -body {
    lsearch -all -inline -regexp [report_lines] {^\| tt +\| into}
} -result {{| tt     | into Q  | D 0, Q 1 |              2.902 |                   2.902 |} {| tt     | into QB | D 0, Q 0 |              0.000 |                   0.000 |}}

test pass_stacks-7.5 {a level short of its rail and a floored window are explained} -body {
    list [llength [lsearch -all [report_lines] {In the PULS to Q run without Q stack at tt, Q lay 25.8 mV from its rail 1 ns after PULS rose again, with PULS still high, where the characteriser asks for 2 % of vdd (24.0 mV) and refuses the run.}]] \
        [llength [lsearch -all [report_lines] {A window marked ≤ *}]]
} -result {1 1}

test pass_stacks-7.6 {a row under the wrong number of headings fails} -body {
    stacks::markdown {a b c} {{1 2}}
} -returnCodes error -result {markdown: a row of 2 cells under 3 headings}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

proc command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root doc pass_stacks.tcl] {*}$args 2>@1} output details]} {
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex [dict get $details -errorcode] 2]
    }
    return [list $status $output]
}

test pass_stacks-8.1 {an unknown option stops the study} -body {
    command -cells ag_ndetsaff
} -result {2 {pass_stacks: unknown option -cells}}

test pass_stacks-8.2 {the default latch nodes are those of the cell with its output stage} -body {
    set text [files::read_text [file join $root build extracted ag_ndetsaff.spice] netlist]
    set parsed [stacks::parse $text ag_ndetsaff]
    lmap node $stacks::latch_nodes {catch {stacks::find $parsed PULS $node}}
} -result {0 0}

test pass_stacks-8.3 {three latch nodes are refused before any run} -body {
    command -nodes {Q QB QI} -run [file join $scratch three_run] -out [file join $scratch three.txt]
} -result {1 {pass_stacks: -nodes 'Q QB QI' names 3 latch nodes, not two}}

file delete -force $scratch
cleanupTests
