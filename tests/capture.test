# ------------------------------------------------------------------
# capture.test : capture bench parsing, schedule and verdict
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases capture]
set script [file join $root bench capture.tcl]
source $script

close [file tempfile scratch agtile_capture]
file delete $scratch
file mkdir $scratch

proc library {name} {
    liberty::read_library [file join $::cases $name.lib]
}

proc tables {name} {
    capture::constraints [library $name] ag_ndetsaff [file join $::cases $name.lib]
}

proc waveform {name} {
    dpg_pulse::read_waveform [file join $::cases $name.txt]
}

# seconds as picoseconds, for readable results
proc ps {value} {
    format %.4f [expr {$value * 1e12}]
}

# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

test capture-1.1 {port lists of the three cells, over a continuation line, params and any case} -body {
    capture::netlist_ports [file join $cases cells.spice] {ag_dpg ag_inv_1 ag_ndetsaff}
} -result {ag_dpg {CLK PULS VDD VSS} ag_inv_1 {A Y VDD VSS} ag_ndetsaff {D PULS Q VDD VSS}}

test capture-1.2 {a cell missing from the netlist fails} -body {
    capture::netlist_ports [file join $cases no_inverter.spice] {ag_dpg ag_inv_1 ag_ndetsaff}
} -returnCodes error -match glob -result {no .subckt ag_inv_1 in */no_inverter.spice}

test capture-1.3 {a missing netlist fails} -body {
    capture::netlist_ports [file join $cases absent.spice] {ag_dpg}
} -returnCodes error -match glob -result {netlist: cannot read */absent.spice}

test capture-1.4 {an instance follows the netlist's own port order} -body {
    capture::instance xbit1 ag_ndetsaff {Q D VSS PULS VDD} {D D1 PULS F1 Q Q1 VDD VDD VSS VSS}
} -result {xbit1 Q1 D1 VSS F1 VDD ag_ndetsaff}

test capture-1.5 {a port that the bench does not drive fails} -body {
    capture::instance xbit1 ag_ndetsaff {D PULS Q EN VDD VSS} {D D1 PULS F1 Q Q1 VDD VDD VSS VSS}
} -returnCodes error -result {ag_ndetsaff has a port EN that the bench does not drive}

test capture-1.6 {a port that the cell lacks fails} -body {
    capture::instance xbit1 ag_ndetsaff {D PULS VDD VSS} {D D1 PULS F1 Q Q1 VDD VDD VSS VSS}
} -returnCodes error -result {ag_ndetsaff has no port Q}

test capture-1.7 {the wire fixture of the pulse bench feeds four flops} -body {
    set lines [capture::fixture_lines 4]
    list [llength $lines] [lsearch -all -inline -regexp $lines {^rvia}]
} -result {14 {{rvia1 W1 F1 6} {rvia2 W2 F2 6} {rvia3 W3 F3 6} {rvia4 W4 F4 6}}}

test capture-1.8 {a fifth flop pin that the fixture lacks fails} -body {
    capture::fixture_lines 5
} -returnCodes error -match glob -result {fixture */bench/dpg_pulse.sp has no flop pin F5}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

test capture-2.1 {the largest Q load in the first of two arcs} -body {
    format %.4g [capture::largest_load [library q_load_first] ag_ndetsaff q_load_first.lib]
} -result 3e-14

test capture-2.2 {the largest Q load in the second of two arcs} -body {
    format %.4g [capture::largest_load [library q_load_second] ag_ndetsaff q_load_second.lib]
} -result 3e-14

test capture-2.3 {a Liberty without setup_falling on D fails} -body {
    tables no_setup
} -returnCodes error -match glob -result {liberty: no setup_falling of D against PULS in ag_ndetsaff, */no_setup.lib}

test capture-2.4 {a Liberty without hold_falling on D fails} -body {
    tables no_hold
} -returnCodes error -match glob -result {liberty: no hold_falling of D against PULS in ag_ndetsaff, */no_hold.lib}

test capture-2.5 {a Liberty without the cell fails} -body {
    capture::constraints [library good] ag_detsaff good.lib
} -returnCodes error -result {liberty: no cell ag_detsaff in good.lib}

test capture-2.6 {a Liberty without pin Q fails} -body {
    capture::largest_load [library swapped_axes] ag_ndetsaff swapped_axes.lib
} -returnCodes error -result {liberty: no pin Q of ag_ndetsaff in swapped_axes.lib}

test capture-2.7 {time and capacitance units} -body {
    list [capture::unit_scale {{attribute time_unit 1ps}} time_unit s] \
        [capture::unit_scale {{attribute capacitive_load_unit {1 ff}}} capacitive_load_unit f]
} -result {1e-12 1e-15}

test capture-2.8 {a time unit in farads fails} -body {
    capture::unit_scale {{attribute time_unit 1pf}} time_unit s
} -returnCodes error -result {liberty: time_unit '1pf' is not a unit this bench reads}

# setup rise of good.lib: PULS slew 20, 80, 300 ps by D slew 10, 50, 200 ps

test capture-2.9 {interpolation at a grid point} -body {
    ps [capture::interpolate [dict get [tables good] setup rise] 80e-12 50e-12]
} -result 132.0000

test capture-2.10 {interpolation between grid points} -body {
    ps [capture::interpolate [dict get [tables good] setup rise] 50e-12 30e-12]
} -result 115.5000

# Past the grid the edge cells extend linearly: 1 ps below the low
# corner gives 99.4175 ps (100 at the corner), 10 ps past the high
# corner 277.7788 ps (270 at the corner).
test capture-2.11 {extension just below the low grid corner} -body {
    ps [capture::interpolate [dict get [tables good] setup rise] 19e-12 9e-12]
} -result 99.4175

test capture-2.12 {extension just past the high grid corner} -body {
    ps [capture::interpolate [dict get [tables good] setup rise] 310e-12 210e-12]
} -result 277.7788

test capture-2.13 {a template with D slew first gives the same setup and hold} -body {
    set result {}
    foreach name {good swapped_axes} {
        set found [tables $name]
        lappend result [lmap {kind direction} {setup rise setup fall hold rise hold fall} {
            ps [capture::interpolate [dict get $found $kind $direction] 300e-12 10e-12]
        }]
    }
    set result
} -result {{200.0000 240.0000 70.0000 60.0000} {200.0000 240.0000 70.0000 60.0000}}

# ------------------------------------------------------------------
# transitions
# ------------------------------------------------------------------

test capture-3.1 {a rise and a fall with their 20 to 80 % slews} -body {
    set found [waveform ramp]
    lmap transition [capture::transitions [dict get $found time] [dict get $found v(d1)] 1.2 D1] {
        list [ps [dict get $transition time]] [dict get $transition direction] [ps [dict get $transition slew]]
    }
} -result {{1050.0000 rise 60.0000} {2100.0000 fall 120.0000}}

test capture-3.2 {a crossing of 50 % without a full swing fails} -body {
    set found [waveform glitch]
    capture::transitions [dict get $found time] [dict get $found v(d1)] 1.2 D1
} -returnCodes error -result {D1 crosses 50 % (rise) at 1.086e-09 s without a full swing}

test capture-3.3 {a sample outside the run fails} -body {
    set found [waveform q_levels]
    capture::value_at [dict get $found time] [dict get $found v(q1)] 3e-9
} -returnCodes error -result {no sample at 3e-09 s}

# PULS at flop k of pulses.txt rises from 1200 + 10 (k - 1) ps over
# 100 ps and falls from 1500 ps over 100 ps.
test capture-3.4 {each flop's own PULS rise, its 20 % start and the fall} -body {
    set found [capture::pulses [waveform pulses] 1.2 {1e-9}]
    lmap bit {1 2 3 4} {
        set pulse [dict get $found $bit 1]
        list [ps [dict get $pulse rise]] [ps [dict get $pulse start]] [ps [dict get $pulse time]] [ps [dict get $pulse slew]]
    }
} -result {{1250.0000 1220.0000 1550.0000 60.0000} {1260.0000 1230.0000 1550.0000 60.0000} {1270.0000 1240.0000 1550.0000 60.0000} {1280.0000 1250.0000 1550.0000 60.0000}}

test capture-3.5 {a waveform without v(f1) fails} -body {
    capture::pulses [dict remove [waveform pulses] v(f1)] 1.2 {1e-9}
} -returnCodes error -result {waveform has no column v(f1)}

# ------------------------------------------------------------------
# D schedule
# ------------------------------------------------------------------

# Each bit must take 0 and 1 on a rising and on a falling edge, each
# time after Q held the other value.
test capture-4.1 {the pattern captures both values on both edges after the opposite value} -body {
    set edges [llength $capture::pattern]
    set result {}
    for {set bit 1} {$bit <= $capture::bits} {incr bit} {
        set kinds {}
        set before [expr {1 - [capture::value $bit 1]}]
        for {set edge 1} {$edge <= $edges} {incr edge} {
            set value [capture::value $bit $edge]
            if {$value != $before} {
                lappend kinds [capture::direction $edge]$value
            }
            set before $value
        }
        lappend result [lsort -unique $kinds]
    }
    set result
} -result {{fall0 fall1 rise0 rise1} {fall0 fall1 rise0 rise1} {fall0 fall1 rise0 rise1} {fall0 fall1 rise0 rise1}}

test capture-4.2 {D goes back to the opposite value between windows that hold it} -body {
    lassign [capture::pin_events 1 {{1e-9 1.5e-9} {4e-9 4.5e-9} {7e-9 7.5e-9}}] start events
    list $start [lmap event $events {list [ps [lindex $event 0]] [lindex $event 1]}]
} -result {1 {{1000.0000 0} {1500.0000 1} {2750.0000 0} {4000.0000 1} {4500.0000 0} {5750.0000 1} {7000.0000 0} {7500.0000 1}}}

test capture-4.3 {a D window shorter than the source ramp fails} -body {
    capture::pin_events 1 {{1e-9 1.05e-9}}
} -returnCodes error -result {bit 1: D events 1e-09 s and 1.05e-09 s are closer than the source ramp}

test capture-4.4 {source steps are inverted and moved earlier by the inverter delay} -body {
    lassign [capture::source_steps {1 {{1e-9 0} {1.5e-9 1}}} {rise 20e-12 fall 10e-12}] start steps
    list $start [lmap step $steps {list [ps [lindex $step 0]] [lindex $step 1]}]
} -result {0 {{990.0000 1} {1480.0000 0}}}

# PULS falls at 1560 ps with an 80 ps slew, and D slews 50 ps both
# ways, so every lookup is at a grid point of good.lib: bit 1 takes 0
# (setup fall 172 ps, hold rise 37 ps), bit 2 takes 1 (setup rise
# 132 ps, hold fall 27 ps).
proc one_edge {tables} {
    set pulses [dict create]
    set drivers [dict create]
    for {set bit 1} {$bit <= 4} {incr bit} {
        dict set pulses $bit 1 [dict create time 1.56e-9 slew 80e-12]
        dict set drivers $bit [dict create rise {delay 20e-12 slew 50e-12} fall {delay 15e-12 slew 50e-12}]
    }
    capture::schedule $tables {1.08e-9} $pulses $drivers 1
}

test capture-4.5 {D is set setup plus 20 ps before PULS falls and returned at hold} -body {
    lmap row [lrange [one_edge [tables good]] 0 1] {
        list [dict get $row bit] [dict get $row value] [ps [dict get $row d_set]] [ps [dict get $row d_back]]
    }
} -result {{1 0 1368.0000 1597.0000} {2 1 1408.0000 1587.0000}}

test capture-4.6 {a hold that ends the window before it opens fails} -body {
    set found [tables good]
    foreach direction {rise fall} {
        dict set found hold $direction [capture::scale_table [dict get $found hold $direction] -10]
    }
    one_edge $found
} -returnCodes error -result {bit 1 edge 1: setup plus hold leaves no D window}

# D of ramp.txt rises at 1050 ps and falls at 2100 ps, and PULS falls
# at 1600 ps.
test capture-4.7 {the realised lead and return of D around the PULS fall} -body {
    set row [dict create bit 1 edge 1 d_set 1.0e-9 d_back 2.0e-9]
    set pulses [dict create 1 [dict create 1 [dict create time 1.6e-9 slew 80e-12]]]
    set found [lindex [capture::realised [waveform ramp] 1.2 [list $row] $pulses] 0]
    list [ps [dict get $found lead]] [ps [dict get $found after]]
} -result {550.0000 500.0000}

# Each row carries its own targets. The first row's return lies 3 ps
# from its target and the second row's lead 2 ps, while setup plus
# 20 ps and hold would give 49 and 40 ps.
proc deviation_rows {} {
    list [dict create bit 1 edge 2 setup 100e-12 hold 30e-12 lead 71e-12 lead_target 70e-12 after 33e-12 after_target 30e-12] \
         [dict create bit 3 edge 5 setup 100e-12 hold 30e-12 lead 118e-12 lead_target 120e-12 after -10e-12 after_target -10e-12]
}

test capture-4.8 {the largest deviation from the schedule, first of two rows} -body {
    lassign [capture::deviation [deviation_rows]] distance bit edge
    list [ps $distance] $bit $edge
} -result {3.0000 1 2}

test capture-4.9 {the largest deviation from the schedule, second of two rows} -body {
    lassign [capture::deviation [lreverse [deviation_rows]]] distance bit edge
    list [ps $distance] $bit $edge
} -result {3.0000 1 2}

# Every case must start from Q at the other value, so the edge before
# it is the nodeset or a normal capture of the opposite value.
test capture-4.10 {the short pattern gives every bit the four cases, each from the opposite value} -body {
    set result {}
    for {set bit 1} {$bit <= $capture::bits} {incr bit} {
        set kinds {}
        set edge 0
        foreach role $capture::short_roles {
            incr edge
            if {$role ne "case"} {
                continue
            }
            set value [capture::value $bit $edge $capture::short_pattern]
            set before [expr {$edge == 1 ? "nodeset" : [lindex $capture::short_roles $edge-2]}]
            set opposite [expr {[capture::previous $bit $edge $capture::short_pattern] != $value}]
            lappend kinds [capture::direction $edge]$value/$before/$opposite
        }
        lappend result [lsort $kinds]
    }
    set result
} -result {{fall0/normal/1 fall1/normal/1 rise0/nodeset/1 rise1/normal/1} {fall0/normal/1 fall1/normal/1 rise0/normal/1 rise1/nodeset/1} {fall0/normal/1 fall1/normal/1 rise0/nodeset/1 rise1/normal/1} {fall0/normal/1 fall1/normal/1 rise0/normal/1 rise1/nodeset/1}}

# Bit 1 takes 0 (window 172 + 37 ps), bit 2 takes 1 (132 + 27 ps).
proc short_edge {roles kind} {
    lmap row [lrange [capture::shorten [one_edge [tables good]] $roles $kind] 0 1] {
        list [dict get $row bit] [dict get $row role] [ps [dict get $row d_set]] [ps [dict get $row d_back]]
    }
}

test capture-4.11 {a setup case sets D 30 % of the window later than setup and returns it at hold} -body {
    short_edge {case} setup
} -result {{1 case 1450.7000 1597.0000} {2 case 1475.7000 1587.0000}}

test capture-4.12 {a hold case sets D at setup plus 20 ps and returns it 30 % of the window before hold} -body {
    short_edge {case} hold
} -result {{1 case 1368.0000 1534.3000} {2 case 1408.0000 1539.3000}}

test capture-4.13 {a normal edge of a short run keeps the normal schedule} -body {
    short_edge {normal} setup
} -result {{1 normal 1368.0000 1597.0000} {2 normal 1408.0000 1587.0000}}

test capture-4.14 {which edges switch Q, from the nodeset on, in both patterns} -body {
    set clock {1e-9 4e-9 7e-9 10e-9 13e-9 16e-9 19e-9 22e-9}
    set pulses [dict create]
    for {set bit 1} {$bit <= 4} {incr bit} {
        for {set edge 1} {$edge <= 8} {incr edge} {
            dict set pulses $bit $edge rise [expr {[lindex $clock $edge-1] + 250e-12}]
        }
    }
    lmap pattern [list $capture::pattern $capture::short_pattern] {
        lmap sample [lrange [capture::samples $clock $pulses $pattern] 0 7] {lindex $sample 5}
    }
} -result {{1 1 1 0 1 1 1 0} {1 0 1 1 1 1 0 1}}

# ------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------

# Q at 1.081 and 0.119 V lie 0.119 V from their rails, inside 10 % of
# 1.2 V; 1.079 and 0.121 V lie outside.
test capture-5.1 {Q just inside 10 % of the rail passes and just outside misses} -body {
    set samples {{1 1 1 1.5e-9} {2 1 1 1.5e-9} {3 1 0 1.5e-9} {4 1 0 1.5e-9}}
    lmap miss [capture::misses [waveform q_levels] 1.2 $samples] {
        lassign $miss bit edge value q
        list $bit $value [format %.3f $q]
    }
} -result {{2 1 1.079} {4 0 0.121}}

proc edges_missed {} {
    set samples {}
    foreach edge {1 2} time {4.5e-9 7.5e-9} {
        for {set bit 1} {$bit <= 4} {incr bit} {
            lappend samples [list $bit $edge [capture::value $bit $edge] $time]
        }
    }
    capture::misses [waveform edges_missed] 1.2 $samples
}

test capture-5.2 {a miss on a rising edge and one on a falling edge both count} -body {
    set lines [split [capture::report {} [edges_missed] {}] \n]
    lrange $lines 1 end
} -result {{missed: bit 1 on edge 1 (CLK rise) by the level rule, Q at 1.200 V for 0} {missed: bit 2 on edge 2 (CLK fall) by the level rule, Q at 1.200 V for 0} {missed = 2} {short_held = 0} {short_cases = 0}}

test capture-5.3 {the report ends with its three figure lines and holds no other} -body {
    set rows [lmap row [one_edge [tables good]] {dict merge $row {lead 1.9e-10 after 3.7e-11}}]
    set lines [split [capture::report $rows [edges_missed] {}] \n]
    list [llength $lines] [lsearch -all -inline $lines *=*] [lrange $lines end-2 end]
} -result {10 {{missed = 2} {short_held = 0} {short_cases = 0}} {{missed = 2} {short_held = 0} {short_cases = 0}}}

# In time_rule.txt PULS rises at 1000 ps. Q1 crosses 50 % at 1422.5 ps
# and Q2 at 1421.5 ps, so with an early-D delay of 400 ps (limit
# 422 ps) Q1 is late by 0.5 ps and Q2 early by 0.5 ps. Q3 rises before
# PULS does, and Q4 crosses up at 1200, down at 1250 and up at 1300 ps.
set early_400 {1 {1 4e-10} 2 {1 4e-10} 3 {1 4e-10} 4 {1 4e-10}}

proc timed {bit {switches 1} {value 1}} {
    list $bit 1 $value 2.5e-9 1e-9 $switches
}

proc time_misses {samples} {
    lmap miss [capture::misses [waveform time_rule] 1.2 $samples $::early_400] {
        lassign $miss bit edge value q rule delay limit
        if {$delay ne ""} {
            set delay [ps $delay]
        }
        list $bit $rule $delay [ps $limit]
    }
}

test capture-5.4 {Q just past 1.05 times the early delay plus 2 ps misses and just inside counts} -body {
    time_misses [list [timed 1] [timed 2]]
} -result {{1 time 422.5000 422.0000}}

test capture-5.5 {a switching edge whose Q does not cross after the PULS rise misses} -body {
    time_misses [list [timed 3]]
} -result {{3 time {} 422.0000}}

test capture-5.6 {an edge that keeps Q is judged by its level alone} -body {
    time_misses [list [timed 3 0]]
} -result {}

test capture-5.7 {the last crossing towards the value gives the delay} -body {
    set verdict [capture::judge [waveform time_rule] 1.2 [timed 4] 422e-12]
    list [dict get $verdict rule] [ps [dict get $verdict delay]]
} -result {{} 300.0000}

test capture-5.8 {a miss by the time rule gives its delay against its limit} -body {
    set lines [split [capture::report {} [capture::misses [waveform time_rule] 1.2 [list [timed 1] [timed 3]] $early_400] {}] \n]
    lrange $lines 1 2
} -result {{missed: bit 1 on edge 1 (CLK rise) by the time rule, Q at 1.200 V for 1, PULS to Q 422.5 ps against a limit of 422.0 ps} {missed: bit 3 on edge 1 (CLK rise) by the time rule, Q at 1.200 V for 1, no Q crossing towards 1 against a limit of 422.0 ps}}

# In early_orders.txt PULS rises at 1000 and 4000 ps. Q1 switches 300
# then 450 ps after it, Q2 450 then 300 ps. In equal_delays.txt both
# switch 440 ps after it on both edges.
set order_samples {{1 1 1 2.5e-9 1e-9 1} {1 2 0 5.5e-9 4e-9 1} {2 1 0 2.5e-9 1e-9 1} {2 2 1 5.5e-9 4e-9 1}}

test capture-5.9 {unequal early delays in both orders stay with their own edges} -body {
    set early [capture::early_delays [waveform early_orders] 1.2 $order_samples]
    dict map {bit edges} $early {dict map {edge delay} $edges {ps $delay}}
} -result {1 {1 300.0000 2 450.0000} 2 {1 450.0000 2 300.0000}}

test capture-5.10 {each edge is judged against its own early delay} -body {
    set early [capture::early_delays [waveform early_orders] 1.2 $order_samples]
    lmap miss [capture::misses [waveform equal_delays] 1.2 $order_samples $early] {
        lassign $miss bit edge value q rule delay limit
        list $bit $edge $rule [ps $delay] [ps $limit]
    }
} -result {{1 1 time 440.0000 317.0000} {2 2 time 440.0000 317.0000}}

test capture-5.11 {a probe whose switching capture makes no crossing fails} -body {
    capture::early_delays [waveform time_rule] 1.2 [list [timed 1] [timed 3]]
} -returnCodes error -result {probe: bit 3 on edge 1 (CLK rise): Q makes no 50 % crossing towards 1 with D early}

test capture-5.12 {a probe capture off its rail fails} -body {
    capture::early_delays [waveform time_rule] 1.2 [list [timed 1 1 0]]
} -returnCodes error -result {probe: bit 1 on edge 1 (CLK rise) does not capture 0 with D early, Q at 1.200 V}

test capture-5.13 {a switching edge without an early delay fails} -body {
    capture::misses [waveform time_rule] 1.2 [list [timed 1]] {2 {1 4e-10}}
} -returnCodes error -result {no early-D delay for bit 1 edge 1}

test capture-5.14 {a waveform without v(q1) fails} -body {
    capture::judge [dict remove [waveform time_rule] v(q1)] 1.2 [timed 1] 422e-12
} -returnCodes error -result {waveform has no column v(q1)}

# Two hold cases and a normal edge: Q1 is 0.5 ps late, Q2 in time.
test capture-5.15 {a held and a disturbed short case are counted, a normal edge is not} -body {
    set rows {}
    foreach bit {1 2 3} role {case case normal} {
        lappend rows [dict create bit $bit edge 1 value 1 role $role setup 150e-12 hold 20e-12 lead 170e-12 after -31e-12]
    }
    set verdicts [capture::verdicts [waveform time_rule] 1.2 [list [timed 1] [timed 2] [timed 3 0]] $early_400]
    set lines [split [capture::report {} {} [capture::cases hold $rows $verdicts]] \n]
    lrange $lines 1 end
} -result {{short: hold run, bit 1 on edge 1 (CLK rise), D 1, return -31.0 ps against hold 20.0 ps, disturbed by the time rule, Q at 1.200 V for 1, PULS to Q 422.5 ps against a limit of 422.0 ps} {short: hold run, bit 2 on edge 1 (CLK rise), D 1, return -31.0 ps against hold 20.0 ps, held, Q at 1.200 V for 1, PULS to Q 421.5 ps against a limit of 422.0 ps} {missed = 0} {short_held = 1} {short_cases = 2}}

test capture-5.16 {a setup case gives its lead against setup} -body {
    set row [dict create bit 2 edge 1 value 1 role case setup 150e-12 hold 20e-12 lead 98e-12 after 20e-12]
    set verdicts [capture::verdicts [waveform time_rule] 1.2 [list [timed 2]] $early_400]
    lindex [split [capture::report {} {} [capture::cases setup [list $row] $verdicts]] \n] 1
} -result {short: setup run, bit 2 on edge 1 (CLK rise), D 1, lead 98.0 ps against setup 150.0 ps, held, Q at 1.200 V for 1, PULS to Q 421.5 ps against a limit of 422.0 ps}

# Q of case_start.txt as PULS rises: 0.119, 1.081, 0 and 1.2 V
proc starts {roles pattern} {
    set pulses [dict create]
    for {set bit 1} {$bit <= 4} {incr bit} {
        dict set pulses $bit 1 start 1e-9
    }
    capture::check_starts [waveform case_start] 1.2 $pulses $roles $pattern
}

test capture-5.17 {cases that start within 10 % of the opposite rail can be judged} -body {
    list [starts {case} {1}] [starts {normal} {0}]
} -result {{} {}}

test capture-5.18 {a case that starts from the rail of its own value fails} -body {
    starts {case} {0}
} -returnCodes error -result {Q is off the rail opposite to the case value as PULS rises in 4 of 4 cases, first bit 1 on edge 1 (CLK rise) at 0.119 V for 0}

# ------------------------------------------------------------------
# run output
# ------------------------------------------------------------------

# The crafted logs are kept as .out files because the repository
# ignores *.log. Each is copied into a scratch run folder as run.log.
proc run_folder {name log waveform} {
    set folder [file join $::scratch runs $name]
    file mkdir $folder
    file copy -force [file join $::cases $log.out] [file join $folder run.log]
    if {$waveform ne ""} {
        file copy -force [file join $::cases $waveform.txt] [file join $folder capture.txt]
    }
    return $folder
}

set edges [llength $capture::pattern]

test capture-6.1 {a finished run gives its waveform} -body {
    set found [capture::collect [run_folder good log_finished run_good] $edges]
    list [llength [dict get $found time]] [dict size $found]
} -result {3 18}

test capture-6.2 {a waveform that stops short fails} -body {
    capture::collect [run_folder unfinished log_finished run_unfinished] $edges
} -returnCodes error -match glob -result {*/capture.txt ends at 1.2e-08 s, before the stop time 2.517e-08 s}

test capture-6.3 {a garbled waveform fails} -body {
    capture::collect [run_folder garbled log_finished run_garbled] $edges
} -returnCodes error -match glob -result {*/capture.txt:3: garbled line, '1.2OOOOOOe+00' is not a finite number}

test capture-6.4 {a log that never reached its last line fails} -body {
    capture::collect [run_folder cut log_unfinished run_good] $edges
} -returnCodes error -result {results: the run printed no result line}

test capture-6.5 {a log with an ngspice error fails} -body {
    capture::collect [run_folder error log_error run_good] $edges
} -returnCodes error -result {results: ngspice reported: Error: unknown subckt: xbit1 d1 f1 q1 vdd 0 ag_ndetsaff}

test capture-6.6 {a run that wrote no waveform fails} -body {
    capture::collect [run_folder empty log_finished ""] $edges
} -returnCodes error -match glob -result {waveform: cannot read */empty/capture.txt}

test capture-6.7 {a waveform without v(q1) fails} -body {
    capture::collect [run_folder no_q1 log_finished run_no_q1] $edges
} -returnCodes error -match glob -result {*/capture.txt has no column v(q1)}

test capture-6.8 {a waveform row with a field missing fails} -body {
    capture::collect [run_folder short_row log_finished run_short_row] $edges
} -returnCodes error -match glob -result {*/capture.txt:3: garbled line, 17 fields for 18 columns}

# ------------------------------------------------------------------
# command as signoff runs it
# ------------------------------------------------------------------

# Each of these stops before ngspice starts. An empty value leaves a
# variable unset.
proc command {environment args} {
    set folder [file join $::scratch command]
    file mkdir $folder
    set variables [dict merge [dict create \
        SIGNOFF_DIR     $folder \
        SIGNOFF_HEADER  [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $::cases cells.spice] \
        SIGNOFF_CORNER  tt \
        SIGNOFF_VDD     1.2] $environment]
    set assignments {}
    dict for {name value} $variables {
        if {$value ne ""} {
            lappend assignments $name=$value
        }
    }
    set clear [concat {*}[lmap name [dict keys $variables] {list -u $name}]]
    set code [catch {
        exec env {*}$clear {*}$assignments [info nameofexecutable] $::script {*}$args 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output [regexp {=} $output]]
}

test capture-7.1 {the command fails on a Liberty without setup and prints no figure} -body {
    command {} --liberty [file join $cases no_setup.lib]
} -match glob -result {1 {capture: liberty: no setup_falling of D against PULS in ag_ndetsaff, */no_setup.lib} 0}

test capture-7.2 {the command fails on a Liberty without hold} -body {
    command {} --liberty [file join $cases no_hold.lib]
} -match glob -result {1 {capture: liberty: no hold_falling of D against PULS in ag_ndetsaff, */no_hold.lib} 0}

test capture-7.3 {the command fails on a netlist without ag_inv_1} -body {
    command [list SIGNOFF_NETLIST [file join $cases no_inverter.spice]] --liberty [file join $cases good.lib]
} -match glob -result {1 {capture: no .subckt ag_inv_1 in */no_inverter.spice} 0}

test capture-7.4 {the command fails on a corner the limits do not hold} -body {
    command {SIGNOFF_CORNER nokit}
} -result {1 {capture: no corner nokit in the locked limits} 0}

test capture-7.5 {the command fails without SIGNOFF_HEADER} -body {
    command {SIGNOFF_HEADER ""} --liberty [file join $cases good.lib]
} -result {1 {capture: SIGNOFF_HEADER is not set} 0}

test capture-7.6 {the command fails on an unknown option} -body {
    command {} --lib [file join $cases good.lib]
} -result {1 {capture: unknown option --lib} 0}

file delete -force $scratch
cleanupTests
