# ------------------------------------------------------------------
# char_dpg.test : pulse cell characterisation and its second runs
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

# char.tcl and verilog.tcl set their own ::here, so the test folder is
# taken after them
set tests [file dirname [file normalize [info script]]]
source [file join $tests .. char char.tcl]
source [file join $tests .. char verilog.tcl]
set here  $tests
set root  [file dirname $here]
set cases [file join $here cases char dpg]

close [file tempfile scratch agtile_dpg]
file delete $scratch
file mkdir $scratch

set corners [spice::corners]
set tt [dict get $corners tt]
set ss [dict get $corners ss]
set netlist [file join $root build extracted ag_dpg.spice]

# ------------------------------------------------------------------
# full pulse
# ------------------------------------------------------------------

foreach {label rest peak result} {
    good        0.01   1.2     {}
    rest_under  0.1199 1.27    {}
    rest_past   0.1201 1.27    {rests at 0.1201 V, not below 10 % of vdd}
    peak_under  0.01   1.1499  {peaks 1.1399 V above its rest, under 95 % of vdd}
    peak_over   0.01   1.1501  {}
} {
    test char_dpg-1.$label "a pulse from $rest V to $peak V at 1.2 V" -body {
        char::pulse_fault $rest $peak 1.2
    } -result $result
}

# ------------------------------------------------------------------
# wave files
# ------------------------------------------------------------------

# the template with its placeholders set, defaults two full pulses
proc wave_case {name args} {
    set values [dict merge {
        @REST@ 0.01 @PEAK1A@ 1.2 @PEAK1B@ 1.2 @VALLEY1@ 0.01 @VALLEY2@ 0.01
        @PEAK2A@ 1.2 @PEAK2B@ 1.2
    } $args]
    set path [file join $::scratch waves $name.txt]
    files::write_text $path [string map $values [files::read_text [file join $::cases wave_template.txt]]]
    return $path
}

test char_dpg-2.1 {a wave file reads into rows of time, clock and output} -body {
    set samples [char::wave [wave_case read]]
    list [llength $samples] [lindex $samples 0] [lindex $samples end]
} -result {15 {0.00000000e+00 0.00000000e+00 0.01} {8.00000000e-10 0.00000000e+00 1.00000000e-02}}

foreach {label result} {
    garbled      {wave: */wave_garbled.txt:4: '1.0000000x-02' is not a finite number}
    infinite     {wave: */wave_infinite.txt:3: 'inf' is not a finite number}
    two_columns  {wave: */wave_two_columns.txt:3: '*1.00000000e-10  0.00000000e+00' is not three values}
    no_header    {wave: */wave_no_header.txt starts with '*0.00000000e+00*', not time and two signals}
    time_back    {wave: */wave_time_back.txt:4: time goes back to 0.90000000e-10}
    header_only  {wave: */wave_header_only.txt holds fewer than two samples}
    absent       {wave: cannot read */wave_absent.txt}
} {
    test char_dpg-2.$label "a wave file that is $label fails" -body {
        char::wave [file join $cases wave_$label.txt]
    } -returnCodes error -match glob -result $result
}

test char_dpg-2.no_edge {a clock that never crosses half vdd fails} -body {
    char::pulses [char::wave [file join $cases wave_no_edge.txt]] 1.2
} -returnCodes error -result {pulses: the clock never crosses 0.6 V}

# ------------------------------------------------------------------
# pulse counts
# ------------------------------------------------------------------

test char_dpg-3.1 {two pulses give their rest levels and peaks} -body {
    char::pulses [char::wave [wave_case pulses @PEAK1B@ 1.25 @VALLEY2@ 0.02]] 1.2
} -result {{0.01 1.25} {0.01 1.2}}

foreach {label values count} {
    two_full          {}                                      2
    rest_under        {@REST@ 0.1199 @PEAK1A@ 1.27}           2
    rest_past         {@REST@ 0.1201 @PEAK1A@ 1.27}           1
    valley_under      {@VALLEY1@ 0.1199 @VALLEY2@ 0.1199 @PEAK2A@ 1.27} 2
    valley_past       {@VALLEY1@ 0.1201 @VALLEY2@ 0.1201 @PEAK2A@ 1.27} 1
    first_under       {@PEAK1A@ 1.1499 @PEAK1B@ 1.1499}       1
    first_over        {@PEAK1A@ 1.1501 @PEAK1B@ 1.1501}       2
    second_under      {@PEAK2A@ 1.1499 @PEAK2B@ 1.1499}       1
    second_over       {@PEAK2A@ 1.1501 @PEAK2B@ 1.1501}       2
    peak_first_high   {@PEAK1A@ 1.1501 @PEAK1B@ 0.9}          2
    peak_second_high  {@PEAK1A@ 0.9 @PEAK1B@ 1.1501}          2
    low_first         {@VALLEY1@ 0.01 @VALLEY2@ 0.05 @PEAK2A@ 1.1501 @PEAK2B@ 1.1501} 2
    low_second        {@VALLEY1@ 0.05 @VALLEY2@ 0.01 @PEAK2A@ 1.1501 @PEAK2B@ 1.1501} 2
    runt_then_full    {@PEAK1A@ 0.7 @PEAK1B@ 0.7}             1
} {
    test char_dpg-3.$label "full pulses with $values" -body {
        char::full_pulses [wave_case $label {*}$values] 1.2
    } -result $count
}

# ------------------------------------------------------------------
# grid tables
# ------------------------------------------------------------------

# The good log with one field of one result line (counted from 1)
# changed, or the line dropped when the value is empty.
proc pulse_log {name {line 0} {key ""} {value ""}} {
    set lines {}
    set index 0
    foreach text [split [files::read_text [file join $::cases pulse_good.out]] \n] {
        if {[string match "result *" $text] && [incr index] == $line} {
            if {$value eq ""} {
                continue
            }
            regsub "$key=\\S+" $text "$key=$value" text
        }
        lappend lines $text
    }
    set folder [file join $::scratch runs $name]
    files::write_text [file join $folder run.log] [join $lines \n]
    return $folder
}

proc pulse_grid {folder} {
    char::pulse_tables $folder $::tt ag_dpg {0.01 0.04} {0.004 0.01}
}

proc rounded {rows} {
    lmap row $rows {lmap value $row {format %.6g $value}}
}

test char_dpg-4.1 {a good log folds into rows of loads for each edge} -body {
    set tables [pulse_grid [pulse_log good]]
    lmap key {rising_edge,cell_rise rising_edge,cell_fall falling_edge,cell_rise falling_edge,cell_fall} {
        rounded [dict get $tables $key]
    }
} -result {{{0.181947 0.191742} {0.193915 0.203709}} {{0.421185 0.431764} {0.433678 0.44426}} {{0.130691 0.140431} {0.14385 0.153595}} {{0.413119 0.423711} {0.422374 0.432963}}}

# Energy at slew 0.01 ns, load 4 fF, from the first result line: each
# half period gives vdd times its charge, less the resting power over
# the window and less the load's C vdd^2:
#   rising  1.2 * 40.5238 fC - 0.0659 fJ - 5.76 fJ = 42.803 fJ
#   falling 1.2 * 53.1452 fC - 0.0872 fJ - 5.76 fJ = 57.927 fJ
# and rise_power and fall_power are each a quarter of the sum.
test char_dpg-4.2 {rise and fall energy are each a quarter of both pulses} -body {
    set tables [pulse_grid [pulse_log energy]]
    list [format %.4g [lindex [dict get $tables rise_power] 0 0]] \
        [format %.4g [lindex [dict get $tables fall_power] 0 0]]
} -result {0.02518 0.02518}

test char_dpg-4.3 {clock capacitance is charge over vdd, rise and fall} -body {
    set tables [pulse_grid [pulse_log capacitance]]
    list [rounded [dict get $tables rise_capacitance]] [rounded [dict get $tables fall_capacitance]]
} -result {{{0.0120239 0.0120239} {0.0120933 0.0120933}} {{0.0119261 0.0119261} {0.0120528 0.0120528}}}

foreach {label line key value code result} {
    rising_under   1 rising_peak  1.1399 error {*: at slew 0.01, load 0.004 the pulse after the rising clock edge peaks 1.1399 V above its rest, under 95 % of vdd}
    rising_over    1 rising_peak  1.1401 ok    {}
    falling_under  4 falling_peak 1.1399 error {*: at slew 0.04, load 0.01 the pulse after the falling clock edge peaks 1.1399 V above its rest, under 95 % of vdd}
    falling_over   4 falling_peak 1.1401 ok    {}
    unsettled      2 level_t2     0.0241 error {*: 1.2 ns is too short to settle at slew 0.01, load 0.01 (PULS is 0.0241 V before t2)}
    nearly_settled 2 level_t2     0.0239 ok    {}
    wrong_slew     3 slew         4.0001e-11 error {*: point 3 has slew 4.0001e-11, the grid 0.04}
    wrong_load     2 load         4.0001e-15 error {*: point 2 has load 4.0001e-15, the grid 0.01}
    missing_point  3 slew         {}    error {*: 3 result lines for 4 grid points}
    not_number     1 falling_peak nan   error {results: falling_peak is 'nan', not a finite number, in *}
    zero_delay     2 rising_delay_rise 0 error {point at slew 1e-11: rising edge rise delay 0 s or transition 3.03966E-11 s is not positive}
} {
    test char_dpg-4.$label "a log with $key of point $line at '$value'" -body {
        pulse_grid [pulse_log $label $line $key $value]
        list
    } -returnCodes $code -match glob -result $result
}

test char_dpg-4.garbled {a field without its value fails} -body {
    set folder [pulse_log garbled]
    set text [files::read_text [file join $folder run.log]]
    regsub {rising_peak=\S+} $text {rising_peak} text
    files::write_text [file join $folder run.log] $text
    pulse_grid $folder
} -returnCodes error -match glob -result {results: garbled field 'rising_peak' in 'result point *'}

test char_dpg-4.failed {a failed measure fails the run} -body {
    set folder [pulse_log failed]
    set text [files::read_text [file join $folder run.log]]
    files::write_text [file join $folder run.log] "$text\n meas tran rising_peak max v(PULS) from=1e-10 to=2e-10 failed!\n"
    pulse_grid $folder
} -returnCodes error -match glob -result {results: ngspice reported: *failed!}

test char_dpg-4.no_log {a run folder without its log fails} -body {
    file mkdir [file join $scratch runs empty]
    pulse_grid [file join $scratch runs empty]
} -returnCodes error -match glob -result {log: no run.log in */runs/empty}

# ------------------------------------------------------------------
# min_pulse_width search
# ------------------------------------------------------------------

# A run folder for a search step: the log of its widths and one wave
# file per width, each a copy of the given case.
proc width_case {run search waves {widths ""}} {
    set folder [char::width_folder $run $search]
    if {$widths eq ""} {
        set widths [char::width_tries $search]
    }
    set results {}
    set index 0
    foreach width $widths wave $waves {
        lappend results "result width index=$index width=[format %.9g [expr {$width * 1e-9}]]"
        if {$wave ne ""} {
            file mkdir $folder
            file copy -force $wave [file join $folder width$index.txt]
        }
        incr index
    }
    files::write_text [file join $folder run.log] \
        [string map [list @RESULTS@ [join $results \n]] [files::read_text [file join $::cases width_log.out]]]
    return $folder
}

set two    [wave_case search_two]
set merged [wave_case search_merged @VALLEY1@ 0.3 @VALLEY2@ 0.3]

proc search {phase args} {
    dict merge [char::width_search $::tt ag_dpg $::netlist $phase 0.12] $args
}

test char_dpg-5.1 {the first step runs both ends of the bracket, later ones the middle} -body {
    list [char::width_tries [search high]] [char::width_tries [search high step 3 low 0.25 high 0.75]]
} -result {{0.25 1.5} 0.5}

test char_dpg-5.2 {ends that fail and pass leave the bracket and move on} -body {
    set run [file join $scratch search good]
    width_case $run [search high] [list $merged $two]
    set next [char::width_next $run [search high]]
    list [dict get $next low] [dict get $next high] [dict get $next step]
} -result {0.25 1.5 1}

test char_dpg-5.3 {a passing middle becomes the top} -body {
    set run [file join $scratch search pass]
    set now [search low step 4 low 0.25 high 0.75]
    width_case $run $now [list $two]
    set next [char::width_next $run $now]
    list [dict get $next low] [dict get $next high] [dict get $next step]
} -result {0.25 0.5 5}

test char_dpg-5.4 {a failing middle becomes the bottom} -body {
    set run [file join $scratch search fail]
    set now [search low step 4 low 0.25 high 0.75]
    width_case $run $now [list $merged]
    set next [char::width_next $run $now]
    list [dict get $next low] [dict get $next high] [dict get $next step]
} -result {0.5 0.75 5}

test char_dpg-5.5 {a bottom that already passes fails} -body {
    set run [file join $scratch search low_passes]
    width_case $run [search high] [list $two $two]
    char::width_next $run [search high]
} -returnCodes error -match glob -result {*/width_high_0.12_0: a high phase of 0.25 ns, the bottom of the search, already gives two full pulses}

test char_dpg-5.6 {a top that does not pass fails} -body {
    set run [file join $scratch search high_fails]
    width_case $run [search low] [list $merged $merged]
    char::width_next $run [search low]
} -returnCodes error -match glob -result {*/width_low_0.12_0: a low phase of 1.5 ns, the top of the search, gives no two full pulses}

test char_dpg-5.7 {a result line of another width fails} -body {
    set run [file join $scratch search other_width]
    set now [search high step 2 low 0.25 high 0.75]
    width_case $run $now [list $two] 0.6
    char::width_next $run $now
} -returnCodes error -match glob -result {*/width_high_0.12_2: result line 1 is not the run of width 0.5 ns}

test char_dpg-5.8 {a missing wave file fails} -body {
    set run [file join $scratch search no_wave]
    set now [search high step 2 low 0.25 high 0.75]
    width_case $run $now [list ""]
    char::width_next $run $now
} -returnCodes error -match glob -result {wave: cannot read */width_high_0.12_2/width0.txt}

test char_dpg-5.9 {a log with fewer result lines than widths fails} -body {
    set run [file join $scratch search short]
    width_case $run [search high] [list $merged] 0.25
    char::width_next $run [search high]
} -returnCodes error -match glob -result {*/width_high_0.12_0: 1 result lines for 2 widths}

test char_dpg-5.10 {a search ends after its halvings} -body {
    list [char::width_done [search high step $char::width_steps]] \
        [char::width_done [search high step [expr {$char::width_steps + 1}]]]
} -result {0 1}

test char_dpg-5.11 {the clock slews of the searches are the first and the middle of the grid} -body {
    char::width_slews
} -result {0.01 0.12}

# the longest phase over the two slews, with either slew the longer
foreach {label fast middle result} {
    fast_longer   0.44 0.43 0.44
    middle_longer 0.41 0.43 0.43
} {
    test char_dpg-5.12.$label "min_pulse_width is the longest over the slews ($label)" -body {
        set searches [dict create \
            {tt ag_dpg low 0.01} [search low high $fast] \
            {tt ag_dpg low 0.12} [search low high $middle] \
            {tt ag_dpg high 0.01} [search high high 0.5] \
            {tt ag_dpg high 0.12} [search high high 0.49]]
        set widths [char::width_worst $searches]
        list [dict get $widths tt ag_dpg low] [dict get $widths tt ag_dpg high]
    } -result [list $result 0.5]
}

# ------------------------------------------------------------------
# bends on flat tables
# ------------------------------------------------------------------

foreach {label line result} {
    under_floor {0 0 0.0029} {}
    past_floor  {0 0 0.0031} 3
} {
    test char_dpg-6.$label "bend of $line over slews 1 2 4" -body {
        char::bends {1 2 4} [lmap value $line {list $value}]
    } -result $result

    test char_dpg-6.$label.loads "bend of $line over loads 1 2 4" -body {
        char::bends {1 2 4} [list $line] index_2
    } -result $result
}

# ------------------------------------------------------------------
# leakage states
# ------------------------------------------------------------------

foreach {label low high result code} {
    good       6.5e-08 6.5e-08 {{!CLK 495.416} {CLK 465.746}} ok
    near_rail  0.119   0.119   {{!CLK 495.416} {CLK 465.746}} ok
    past_rail  0.121   6.5e-08 {*: PULS rests at 0.121 V in state !CLK, not within 10 % of a rail} error
    high       6.5e-08 1.2     {*: PULS rests at 1.2 V in state CLK, where a pulse output rests low} error
} {
    test char_dpg-7.$label "PULS at $low V and $high V" -body {
        set folder [file join $scratch leakage $label]
        files::write_text [file join $folder run.log] \
            [string map [list @P0@ $low @P1@ $high] [files::read_text [file join $cases leakage_op.out]]]
        lmap state [char::leakage_states $folder $tt ag_dpg] {
            list [lindex $state 0] [format %.6g [lindex $state 1]]
        }
    } -returnCodes $code -match glob -result $result
}

test char_dpg-7.plan {the states are the clock low and high, and PULS is checked} -body {
    char::leakage_plan ag_dpg
} -result {{{CLK 0} {CLK 1}} PULS}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

proc present {text lines} {
    set found [split $text \n]
    return [lmap line $lines {expr {$line in $found}}]
}

test char_dpg-8.1 {the pulse deck measures one pulse after each clock edge} -body {
    present [deck::pulse_arc cell ag_dpg corner $tt header [spice::header $tt] netlist $netlist \
                 pin CLK output PULS slews {0.01 0.04} loads {0.004 0.01} settle 1.2] {
        {vin CLK 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)}
        {meas tran rising_delay_rise trig v(CLK) val=$&mid rise=1 targ v(PULS) val=$&mid td=$&t1 rise=1}
        {meas tran rising_delay_fall trig v(CLK) val=$&mid rise=1 targ v(PULS) val=$&mid td=$&t1 fall=1}
        {meas tran falling_delay_rise trig v(CLK) val=$&mid fall=1 targ v(PULS) val=$&mid td=$&t2 rise=1}
        {meas tran falling_delay_fall trig v(CLK) val=$&mid fall=1 targ v(PULS) val=$&mid td=$&t2 fall=1}
        {meas tran rising_peak max v(PULS) from=$&t1 to=$&t2}
        {meas tran falling_peak max v(PULS) from=$&t2 to=$&t3}
        {let t2 = t1 + $slew / 0.6 + 1.2e-09}
    }
} -result {1 1 1 1 1 1 1 1}

proc width_deck {args} {
    deck::pulse_width cell ag_dpg corner $::tt header [spice::header $::tt] netlist $::netlist \
        pin CLK output PULS slew 0.12 load 0.045 phase high widths {0.3 0.45} settle 1.2 {*}$args
}

test char_dpg-8.2 {a high phase starts low and a low phase starts high} -body {
    list {*}[present [width_deck] {
        {vin CLK 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t1+width} {vdd} {t1+width+ramp} 0)}
        {alterparam width = 4.5e-10}
        {wrdata width1.txt v(CLK) v(PULS)}
        {echo "result width index=1 width=4.5e-10"}
    }] {*}[present [width_deck phase low] {
        {vin CLK 0 pwl(0 {vdd} {t1} {vdd} {t1+ramp} 0 {t1+width} 0 {t1+width+ramp} {vdd})}
    }]
} -result {1 1 1 1 1}

foreach {label options result} {
    at_ramp   {widths 0.2}       {pulse_width: width '0.2' is not a number above the ramp, 0.2 ns}
    no_widths {widths {}}        {pulse_width: no widths}
    phase     {phase both}       {pulse_width: phase 'both' is not high or low}
    load      {load 0}           {pulse_width: loads holds '0', not a positive number}
} {
    test char_dpg-8.$label "a width deck with $options fails" -body {
        width_deck {*}$options
    } -returnCodes error -result $result
}

# ------------------------------------------------------------------
# Liberty and Verilog writers
# ------------------------------------------------------------------

proc flat {value} {
    return [lrepeat 2 [lrepeat 2 $value]]
}

proc pulse_tables {} {
    set tables [dict create rise_power [flat 0.025] fall_power [flat 0.025] \
                    rise_capacitance [flat 0.012] fall_capacitance [flat 0.011]]
    foreach type {rising_edge falling_edge} {
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            dict set tables $type,$name [flat 0.2]
        }
    }
    return $tables
}

proc pulse_entry {leakage} {
    set pins [char::pulse_pins ag_dpg [pulse_tables] {{0.01 0.04} {0.004 0.01}} {high 0.48 low 0.41}]
    return [dict create name ag_dpg area 37.0944 leakage $leakage pins $pins]
}

test char_dpg-9.1 {the clock pin states its pulse widths} -body {
    set text [liberty::cell_text [pulse_entry {{!CLK 495.4} {CLK 465.7}}]]
    present $text {
        {      clock : true;}
        {      capacitance : 0.0115;}
        {      min_pulse_width_high : 0.48;}
        {      min_pulse_width_low : 0.41;}
        {        timing_type : rising_edge;}
        {        timing_type : falling_edge;}
    }
} -result {1 1 1 1 1 1}

test char_dpg-9.2 {the pulse output has no function and no timing sense} -body {
    set text [liberty::cell_text [pulse_entry {{!CLK 495.4} {CLK 465.7}}]]
    list [string match *function* $text] [string match *timing_sense* $text]
} -result {0 0}

test char_dpg-9.3 {cell leakage is the worst state, clock low first} -body {
    liberty::cell_text [pulse_entry {{!CLK 495.4} {CLK 465.7}}]
} -match glob -result "*\n    cell_leakage_power : 495.4;\n*"

test char_dpg-9.4 {cell leakage is the worst state, clock high first} -body {
    liberty::cell_text [pulse_entry {{!CLK 465.7} {CLK 495.4}}]
} -match glob -result "*\n    cell_leakage_power : 495.4;\n*"

test char_dpg-9.5 {both edge arcs read back with their type} -body {
    set library [lindex [liberty::groups [liberty::parse \
        [liberty::text agtile_test $tt [list [pulse_entry {{!CLK 1} {CLK 2}}]]]] library] 0]
    set cells [verilog::cells $library]
    list [dict keys [dict get $cells ag_dpg PULS edges CLK]] [dict get $cells ag_dpg PULS function] \
        [dict get $cells ag_dpg PULS edges CLK falling_edge cell_fall values]
} -result {{rising_edge falling_edge} {} {{0.2 0.2} {0.2 0.2}}}

set pulse_models [verilog::cells [liberty::read_library [file join $cases pulse.lib]]]

proc pulse_middles {library rising falling} {
    foreach {type value} [list rising_edge $rising falling_edge $falling] {
        dict set library ag_pulse PULS edges CLK $type cell_fall values \
            [list {0.1 0.2 0.3} [list 0.4 $value 0.9] {0.95 0.96 0.97}]
    }
    return $library
}

test char_dpg-9.6 {the model pulses on both edges with each edge's delays} -body {
    verilog::model ag_pulse [list $pulse_models]
} -result {// ag_pulse.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_pulse (CLK, PULS);
  input CLK;
  output PULS;
  reg previous, pulse;
  initial begin
    previous = 1'bx;
    pulse = 1'b0;
  end
  always @(CLK) begin
    if (CLK !== 1'b0 && CLK !== 1'b1)
      pulse = 1'bx;
    else if (previous === 1'b0 || previous === 1'b1) begin
      pulse = 1'b1;
      pulse <= #0.450 1'b0;
    end
    previous = CLK;
  end
  buf (PULS, pulse);
  specify
    (posedge CLK => (PULS +: 1'b1)) = (0.250, 0.500);
    (negedge CLK => (PULS +: 1'b1)) = (0.200, 0.450);
  endspecify
endmodule
`endcelldefine
}

test char_dpg-9.7 {the pulse lasts the shorter fall delay, rising edge shorter} -body {
    verilog::model ag_pulse [list [pulse_middles $pulse_models 0.41 0.47]]
} -match glob -result "*\n      pulse <= #0.410 1'b0;\n*"

test char_dpg-9.8 {the pulse lasts the shorter fall delay, falling edge shorter} -body {
    verilog::model ag_pulse [list [pulse_middles $pulse_models 0.47 0.41]]
} -match glob -result "*\n      pulse <= #0.410 1'b0;\n*"

test char_dpg-9.9 {a fall delay just above every rise delay passes} -body {
    verilog::model ag_pulse [list [pulse_middles $pulse_models 0.251 0.5]]
} -match glob -result "*\n      pulse <= #0.251 1'b0;\n*"

test char_dpg-9.10 {a fall delay at a rise delay fails} -body {
    verilog::model ag_pulse [list [pulse_middles $pulse_models 0.25 0.5]]
} -returnCodes error -result {ag_pulse: PULS falls at 0.250 ns, before it has risen at 0.250 ns}

test char_dpg-9.10.falling {a fall delay under the falling edge's rise delay fails} -body {
    set library [pulse_middles $pulse_models 0.5 0.5]
    dict set library ag_pulse PULS edges CLK falling_edge cell_rise values \
        [list {0.1 0.2 0.3} {0.4 0.501 0.9} {0.95 0.96 0.97}]
    verilog::model ag_pulse [list $library]
} -returnCodes error -result {ag_pulse: PULS falls at 0.500 ns, before it has risen at 0.501 ns}

test char_dpg-9.11 {a missing falling_edge arc fails} -body {
    set library $pulse_models
    dict unset library ag_pulse PULS edges CLK falling_edge
    verilog::model ag_pulse [list $library]
} -returnCodes error -result {ag_pulse: PULS has no function and no falling_edge arc of CLK}

test char_dpg-9.12 {a second library without the table fails} -body {
    set other $pulse_models
    dict unset other ag_pulse PULS edges CLK rising_edge cell_fall
    verilog::model ag_pulse [list $pulse_models $other]
} -returnCodes error -result {ag_pulse: a library has no rising_edge cell_fall table of CLK to PULS}

test char_dpg-9.13 {a function with edge arcs fails} -body {
    set library $pulse_models
    dict set library ag_pulse PULS function CLK
    verilog::model ag_pulse [list $library]
} -returnCodes error -result {ag_pulse: PULS has a function and edge arcs, which this writer does not model together}

test char_dpg-9.14 {a timing type the writer does not model fails} -body {
    set text [string map {"timing_type : falling_edge" "timing_type : setup_rising"} \
                  [files::read_text [file join $cases pulse.lib]]]
    verilog::cells [lindex [liberty::groups [liberty::parse $text] library] 0]
} -returnCodes error -result {cell ag_pulse: pin PULS has a setup_rising arc, which this writer does not model}

# Icarus with its specify paths: a pulse after each edge, at the
# path delays of that edge.
test char_dpg-9.15 {the model pulses after both edges in icarus} -body {
    set folder [file join $scratch icarus]
    files::write_text [file join $folder ag_pulse.v] [verilog::model ag_pulse [list $pulse_models]]
    files::write_text [file join $folder bench.v] [join {
        "`timescale 1ns/1ps"
        "module bench;"
        "  reg CLK;"
        "  wire PULS;"
        "  ag_pulse unit (.CLK(CLK), .PULS(PULS));"
        "  initial begin"
        "    $monitor(\"%0t %b\", $realtime, PULS);"
        "    CLK = 0;"
        "    #2 CLK = 1;"
        "    #2 CLK = 0;"
        "    #2 $finish;"
        "  end"
        "endmodule"
    } \n]\n
    exec iverilog -g2012 -gspecify -o [file join $folder bench.vvp] \
        [file join $folder ag_pulse.v] [file join $folder bench.v]
    set lines [split [string trim [exec vvp -n [file join $folder bench.vvp]]] \n]
    lsearch -all -inline -regexp $lines {^\d+ [01]$}
} -result {{450 0} {2250 1} {2500 0} {4200 1} {4450 0}}

test char_dpg-9.16 {yosys reads the model without a word} -body {
    set path [file join $scratch yosys ag_pulse.v]
    files::write_text $path [verilog::model ag_pulse [list $pulse_models]]
    exec yosys -q -p "read_verilog $path" 2>@1
} -result {}

# ------------------------------------------------------------------
# second runs against the built Liberty
# ------------------------------------------------------------------

# a deck of this file's own, run in its folder under build/run with the
# kit init
proc simulate {name deck} {
    global env root
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $root build run char_dpg_test $name]
    file delete -force $folder
    files::write_text [file join $folder check.sp] $deck
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 ngspice -b check.sp > check.log 2>&1} sh $folder
    return $folder
}

proc models {corner} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    return [list \
        ".lib [file join $pdk_root ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"]
}

# pins of ag_dpg in the built Liberty of a corner, by name
proc dpg_pins {corner} {
    set path [file join $::root build lib [spice::library_name $corner].lib]
    foreach cell [liberty::groups [lindex [liberty::read_library $path] 3] cell] {
        if {[lindex $cell 2 0] eq "ag_dpg"} {
            set body [lindex $cell 3]
        }
    }
    if {![info exists body]} {
        error "no ag_dpg in $path"
    }
    set pins [dict create cell $body]
    foreach pin [liberty::groups $body pin] {
        dict set pins [lindex $pin 2 0] [lindex $pin 3]
    }
    return $pins
}

proc ports {} {
    if {![regexp -line {^\.subckt\s+ag_dpg\s+(.*)$} [files::read_text $::netlist] -> ports]} {
        error "no .subckt ag_dpg in $::netlist"
    }
    return [string trim $ports]
}

proc within {measured stated tolerance} {
    set ratio [expr {$measured / $stated}]
    if {abs($ratio - 1) <= $tolerance} {
        return "within [expr {round($tolerance * 100)}] %"
    }
    return "off by [format %.1f [expr {($ratio - 1) * 100}]] %"
}

# CLK rises and falls once at the middle slew into the middle load of
# the tt tables; both edges' delays are checked against their tables.
proc delay_check {} {
    set pins [dpg_pins $::tt]
    set vdd 1.2
    set timing {}
    foreach group [liberty::groups [dict get $pins PULS] timing] {
        set type [liberty::attribute [lindex $group 3] timing_type]
        foreach name {cell_rise cell_fall} {
            set table [liberty::table [lindex [liberty::groups [lindex $group 3] $name] 0]]
            set row [expr {[llength [dict get $table index_1]] / 2}]
            set column [expr {[llength [dict get $table index_2]] / 2}]
            set slew [lindex [dict get $table index_1] $row]
            set load [lindex [dict get $table index_2] $column]
            dict set timing $type $name [lindex [dict get $table values] $row $column]
        }
    }
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set rise 2e-10
    set fall 3e-9
    set deck [join [list \
        "* ag_dpg delays at the middle of the tt tables" \
        {*}[models $::tt] \
        ".include $::netlist" \
        "vsupply VDD 0 $vdd" \
        "vground VSS 0 0" \
        "vclock CLK 0 pwl(0 0 $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0)" \
        "x1 [ports] ag_dpg" \
        "cload PULS 0 [expr {$load * 1e-12}]" \
        ".control" \
        "set num_threads=1" \
        "tran 1p [expr {$fall + $ramp + 3e-9}] 0 2p" \
        "meas tran rising_rise trig v(CLK) val=0.6 rise=1 targ v(PULS) val=0.6 rise=1" \
        "meas tran rising_fall trig v(CLK) val=0.6 rise=1 targ v(PULS) val=0.6 fall=1" \
        "meas tran falling_rise trig v(CLK) val=0.6 fall=1 targ v(PULS) val=0.6 rise=2" \
        "meas tran falling_fall trig v(CLK) val=0.6 fall=1 targ v(PULS) val=0.6 fall=2" \
        ".endc" \
        ".end"] \n]
    set log [files::read_text [file join [simulate delays $deck\n] check.log]]

    set result {}
    set measured [dict create]
    foreach {type edge} {rising_edge rising falling_edge falling} {
        foreach {name transition} {cell_rise rise cell_fall fall} {
            if {![regexp -line "^${edge}_$transition\\s+=\\s+(\\S+)" $log -> value]} {
                error "no ${edge}_$transition in the delay run"
            }
            dict set measured $type $name [expr {$value * 1e9}]
            lappend result "$type $name" [within [dict get $measured $type $name] [dict get $timing $type $name] 0.1]
        }
    }

    # the two edges differ by the clock inverter, so a swapped pair of
    # arcs shows as an edge order against the run's
    set stated [expr {[dict get $timing rising_edge cell_rise] > [dict get $timing falling_edge cell_rise]}]
    set run [expr {[dict get $measured rising_edge cell_rise] > [dict get $measured falling_edge cell_rise]}]
    lappend result order [expr {$stated == $run ? "as run" : "swapped"}]
    return $result
}

test char_dpg-10.1 {each edge's delays at the middle of the tt tables agree with a run} -body {
    delay_check
} -result {{rising_edge cell_rise} {within 10 %} {rising_edge cell_fall} {within 10 %} {falling_edge cell_rise} {within 10 %} {falling_edge cell_fall} {within 10 %} order {as run}}

# The clock's gates alone: every device that CLK drives, with its other
# ends on its rails, and the wiring capacitance of CLK. The outputs of
# the clock inverters (nets that a CLK-gated nMOS and pMOS both reach)
# swing against CLK, so their ends and coupling are driven by an
# inverted ramp to take in the Miller charge.
proc capacitance_check {corner} {
    set vdd [dict get $corner vdd]
    set devices {}
    set couplings {}
    foreach line [split [files::read_text $::netlist] \n] {
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name drain gate source bulk model parameters]
            && $gate eq "CLK"} {
            lappend devices [list $name $drain $source $model $parameters]
        }
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]
            && "CLK" in [list $first $second]} {
            lappend couplings [expr {$first eq "CLK" ? $second : $first}] $value
        }
    }
    if {[llength $devices] == 0} {
        error "no device of $::netlist has its gate on CLK"
    }
    set reach [dict create]
    foreach device $devices {
        lassign $device name drain source model
        dict lappend reach $drain $model
        dict lappend reach $source $model
    }
    set against {}
    dict for {net models} $reach {
        if {"sg13_lv_nmos" in $models && "sg13_lv_pmos" in $models} {
            lappend against $net
        }
    }

    set lines [list "* ag_dpg CLK gates alone at [dict get $corner name]" {*}[models $corner] \
                   "vsupply VDD 0 $vdd" "vground VSS 0 0" \
                   "vclock CLK 0 pwl(0 0 1n 0 1.2n $vdd)" "vagainst AGAINST 0 pwl(0 $vdd 1n $vdd 1.2n 0)"]
    foreach device $devices {
        lassign $device name drain source model parameters
        set rail [expr {$model eq "sg13_lv_pmos" ? "VDD" : "VSS"}]
        set ends [lmap net [list $drain $source] {
            expr {$net in $against ? "AGAINST" : ($net in {VDD VSS} ? $net : $rail)}
        }]
        lappend lines "xgate$name [lindex $ends 0] CLK [lindex $ends 1] $rail $model $parameters"
    }
    set index 0
    foreach {net value} $couplings {
        lappend lines "cwire[incr index] CLK [expr {$net in $against ? "AGAINST" : 0}] $value"
    }
    lappend lines ".control" "set num_threads=1" "tran 1p 2.5n" \
        "meas tran charge integ i(vclock) from=0.9n to=2.4n" ".endc" ".end"
    set log [files::read_text [file join [simulate capacitance_[dict get $corner name] [join $lines \n]\n] check.log]]
    if {![regexp -line {^charge\s+=\s+(\S+)} $log -> charge]} {
        error "no charge in the capacitance run at [dict get $corner name]"
    }
    set estimate [expr {-$charge / $vdd * 1e12}]
    set stated [liberty::attribute [dict get [dpg_pins $corner] CLK] capacitance]
    return [list $against [within $estimate $stated 0.25]]
}

test char_dpg-10.2 {CLK capacitance at tt agrees with its gates alone} -body {
    capacitance_check $tt
} -result {{n1 clkb} {within 25 %}}

test char_dpg-10.3 {CLK capacitance at ss agrees with its gates alone} -body {
    capacitance_check $ss
} -result {{n1 clkb} {within 25 %}}

# Four cells in one run, each with its own clock: a high and a low
# phase at 1.05 times and at 0.7 times min_pulse_width, at the middle
# slew and the largest load. Each output is read as a string of levels
# (low below 10 % of vdd, high from 95 %), and two full pulses are two
# high stretches with low before, between and after.
proc width_check {corner} {
    set vdd [dict get $corner vdd]
    set pins [dpg_pins $corner]
    set load [liberty::attribute [dict get $pins PULS] max_capacitance]
    set table [liberty::table [lindex [liberty::groups [lindex [liberty::groups [dict get $pins PULS] timing] 0 3] cell_rise] 0]]
    set slew [lindex [dict get $table index_1] [expr {[llength [dict get $table index_1]] / 2}]]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set start 2e-10

    set lines [list "* ag_dpg clock phases around min_pulse_width at [dict get $corner name]" \
                   {*}[models $corner] ".include $::netlist" "vsupply VDD 0 $vdd" "vground VSS 0 0"]
    set cases {}
    set index 0
    foreach phase {high low} {
        set width [expr {[liberty::attribute [dict get $pins CLK] min_pulse_width_$phase] * 1e-9}]
        lassign [expr {$phase eq "high" ? [list 0 $vdd] : [list $vdd 0]}] rest active
        foreach factor {1.05 0.7} {
            incr index
            set phase_width [expr {$factor * $width}]
            lappend lines "vclock$index clock$index 0 pwl(0 $rest $start $rest [expr {$start + $ramp}] $active\
                           [expr {$start + $phase_width}] $active [expr {$start + $phase_width + $ramp}] $rest)"
            lappend lines "x$index [string map [list CLK clock$index PULS pulse$index] [ports]] ag_dpg"
            lappend lines "cload$index pulse$index 0 [expr {$load * 1e-12}]"
            lappend cases "$phase $factor"
        }
    }
    set stop [expr {$start + 1.05 * $width + 2e-9}]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "tran 1p $stop 0 2p" \
        "wrdata pulses.txt v(pulse1) v(pulse2) v(pulse3) v(pulse4)" ".endc" ".end"
    set folder [simulate widths_[dict get $corner name] [join $lines \n]\n]

    set rows {}
    foreach line [split [string trim [files::read_text [file join $folder pulses.txt]]] \n] {
        if {[llength $line] != 5} {
            error "pulses.txt: '$line' is not five values"
        }
        lappend rows $line
    }
    set result {}
    foreach name $cases column {1 2 3 4} {
        set levels ""
        foreach row $rows {
            if {[lindex $row 0] < $start} {
                continue
            }
            set value [lindex $row $column]
            set level [expr {$value < 0.1 * $vdd ? "L" : ($value >= 0.95 * $vdd ? "H" : "")}]
            if {$level ne "" && $level ne [string index $levels end]} {
                append levels $level
            }
        }
        lappend result $name [expr {$levels eq "LHLHL" ? "two pulses" : $levels}]
    }
    return $result
}

test char_dpg-10.4 {min_pulse_width at tt: two pulses just above it, not well below} -body {
    width_check $tt
} -result {{high 1.05} {two pulses} {high 0.7} LHL {low 1.05} {two pulses} {low 0.7} LHL}

test char_dpg-10.5 {min_pulse_width at ss: two pulses just above it, not well below} -body {
    width_check $ss
} -result {{high 1.05} {two pulses} {high 0.7} LHL {low 1.05} {two pulses} {low 0.7} LHL}

# Leakage of each clock state from the device currents of one .op: the
# channel current of every off device that holds more than half the
# supply across it, and the gate and junction currents of every device.
proc leakage_check {corner} {
    set vdd [dict get $corner vdd]
    set devices {}
    foreach line [split [files::read_text $::netlist] \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\s} $line -> name drain gate source model]} {
            lappend devices [list [string tolower $name] $drain $gate $source $model]
        }
    }
    set ports [ports]
    set estimates {}
    foreach clock {0 1} {
        set lines [list "* ag_dpg device currents with CLK at $clock, [dict get $corner name]" \
                       {*}[models $corner] ".include $::netlist" "vsupply VDD 0 $vdd" "vground VSS 0 0" \
                       "vclock CLK 0 [expr {$clock * $vdd}]" "x1 $ports ag_dpg" \
                       ".control" "set num_threads=1" "op"]
        set nodes {}
        foreach device $devices {
            lassign $device name drain gate source model
            foreach net [list $drain $gate $source] {
                if {$net ni $nodes} {
                    lappend nodes $net
                    set probe [expr {$net in $ports ? $net : "x1.$net"}]
                    lappend lines "let node_$net = v($probe)" "print node_$net"
                }
            }
            foreach current {ids ige ibe} {
                lappend lines "let ${current}_$name = @n.x1.$name.n$model\[$current\]" "print ${current}_$name"
            }
        }
        lappend lines ".endc" ".end"
        set log [files::read_text [file join [simulate leakage_[dict get $corner name]_$clock [join $lines \n]\n] check.log]]
        set values [dict create]
        # ngspice prints vector names in lower case
        foreach {- key value} [regexp -all -inline -line {^(\S+) = (\S+)\s*$} $log] {
            dict set values $key $value
        }

        set current 0.0
        foreach device $devices {
            lassign $device name drain gate source model
            set keys [lmap key [list node_$drain node_$gate node_$source ids_$name ige_$name ibe_$name] {
                string tolower $key
            }]
            foreach key $keys {
                if {![dict exists $values $key]} {
                    error "no $key in the leakage run with CLK at $clock"
                }
            }
            lassign [lmap key $keys {dict get $values $key}] d g s ids ige ibe
            if {$model eq "sg13_lv_nmos"} {
                set drive [expr {$g - min($d, $s)}]
            } else {
                set drive [expr {max($d, $s) - $g}]
            }
            if {$drive < $vdd / 4 && abs($d - $s) > $vdd / 2} {
                set current [expr {$current + abs($ids)}]
            }
            set current [expr {$current + abs($ige) + abs($ibe)}]
        }
        lappend estimates [expr {$clock ? "CLK" : "!CLK"}] [expr {$current * $vdd * 1e12}]
    }

    set cell [dict get [dpg_pins $corner] cell]
    set result {}
    foreach group [liberty::groups $cell leakage_power] {
        set when [liberty::attribute [lindex $group 3] when]
        lappend result $when [within [dict get $estimates $when] [liberty::attribute [lindex $group 3] value] 0.25]
    }
    set worst [tcl::mathfunc::max {*}[dict values $estimates]]
    lappend result worst [within $worst [liberty::attribute $cell cell_leakage_power] 0.25]
    return $result
}

test char_dpg-10.6 {leakage at tt agrees with the device currents of its states} -body {
    leakage_check $tt
} -result {!CLK {within 25 %} CLK {within 25 %} worst {within 25 %}}

test char_dpg-10.7 {leakage at ss agrees with the device currents of its states} -body {
    leakage_check $ss
} -result {!CLK {within 25 %} CLK {within 25 %} worst {within 25 %}}

# ------------------------------------------------------------------
# a stopped clock against the committed Liberty
# ------------------------------------------------------------------

# The sensor's data path sleeps with its clock stopped, so the first
# edge after a stop is the ordinary case. Each edge is run from a CLK
# that rests at its operating point (low before a rising edge, high
# before a falling one), and both delays and both slews of the pulse
# must lie within the larger of 5 % and 2 ps of the Liberty in lib/.

# "within" if a measured ns figure lies within the larger of 5 % and
# 2 ps of the stated one, else how far off it is
proc rested_within {measured stated} {
    set allowed [expr {max(0.05 * abs($stated), 0.002)}]
    if {abs($measured - $stated) <= $allowed + 1e-12} {
        return within
    }
    return [format "off by %+.1f ps" [expr {($measured - $stated) * 1000}]]
}

foreach {label measured stated result} {
    inside_share   0.2099  0.2     within
    past_share     0.2102  0.2     {off by +10.2 ps}
    below_share    0.1899  0.2     {off by -10.1 ps}
    inside_ps      0.0219  0.02    within
    past_ps        0.0221  0.02    {off by +2.1 ps}
} {
    test char_dpg-11.tolerance_$label "$measured ns against $stated ns" -body {
        rested_within $measured $stated
    } -result $result
}

# the entry of a table at one slew and load of its own indices
proc entry_at {table slew load} {
    set row [lsearch -exact -real [dict get $table index_1] $slew]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "no index point at slew $slew, load $load"
    }
    return [lindex [dict get $table values] $row $column]
}

test char_dpg-11.entry {an entry is read at its own index point, and a point off the grid fails} -body {
    set table [dict create index_1 {0.01 0.04} index_2 {0.004 0.01} values {{1 2} {3 4}}]
    list [entry_at $table 0.04 0.004] [catch {entry_at $table 0.02 0.004} message] $message
} -result {3 1 {no index point at slew 0.02, load 0.004}}

# The committed Liberty of a corner, the four tables of each edge of
# PULS against CLK at one slew (ns) and load (pF), by type and name.
proc committed_timing {corner slew load} {
    set path [file join $::root lib [spice::library_name $corner].lib]
    set found [dict create]
    foreach cell [liberty::groups [lindex [liberty::read_library $path] 3] cell] {
        if {[lindex $cell 2 0] ne "ag_dpg"} {
            continue
        }
        foreach pin [liberty::groups [lindex $cell 3] pin] {
            if {[lindex $pin 2 0] ne "PULS"} {
                continue
            }
            foreach group [liberty::groups [lindex $pin 3] timing] {
                set type [liberty::attribute [lindex $group 3] timing_type]
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    set table [liberty::table [lindex [liberty::groups [lindex $group 3] $name] 0]]
                    dict set found $type $name [entry_at $table $slew $load]
                }
            }
        }
    }
    foreach type {rising_edge falling_edge} {
        if {![dict exists $found $type]} {
            error "no $type arc of ag_dpg PULS in $path"
        }
    }
    return $found
}

# Two copies of ag_dpg in one run, each on its own supply: one with CLK
# resting low that rises, one with CLK resting high that falls, both at
# one slew (ns, 20 to 80 %) into one load (pF). Each copy starts from
# the operating point of its resting clock.
proc rested_run {corner slew load} {
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set edge 2e-10
    set lines [list "* ag_dpg after a stopped clock at [dict get $corner name]" {*}[models $corner] \
                   ".include $::netlist" "vground VSS 0 0"]
    foreach {copy from to} [list low 0 $vdd high $vdd 0] {
        lappend lines "vsupply_$copy VDD_$copy 0 $vdd" \
            "vclock_$copy CLK_$copy 0 pwl(0 $from $edge $from [expr {$edge + $ramp}] $to)" \
            "x$copy CLK_$copy PULS_$copy VDD_$copy VSS ag_dpg" \
            "cload_$copy PULS_$copy 0 [expr {$load * 1e-12}]"
    }
    if {[ports] ne "CLK PULS VDD VSS"} {
        error "ag_dpg has ports '[ports]', not CLK PULS VDD VSS"
    }
    set mid [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    lappend lines ".control" "set num_threads=1" "tran 1p [expr {$edge + $ramp + 2.5e-9}] 0 2p"
    foreach {type copy clock} {rising_edge low rise falling_edge high fall} {
        lappend lines \
            "meas tran ${type}_cell_rise trig v(CLK_$copy) val=$mid $clock=1 targ v(PULS_$copy) val=$mid rise=1" \
            "meas tran ${type}_cell_fall trig v(CLK_$copy) val=$mid $clock=1 targ v(PULS_$copy) val=$mid fall=1" \
            "meas tran ${type}_rise_transition trig v(PULS_$copy) val=$low rise=1 targ v(PULS_$copy) val=$high rise=1" \
            "meas tran ${type}_fall_transition trig v(PULS_$copy) val=$high fall=1 targ v(PULS_$copy) val=$low fall=1"
    }
    lappend lines ".endc" ".end"
    set run rested_[dict get $corner name]_${slew}_$load
    set log [files::read_text [file join [simulate $run [join $lines \n]\n] check.log]]
    set measured [dict create]
    foreach type {rising_edge falling_edge} {
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            if {![regexp -line "^${type}_$name\\s*=\\s*(\\S+)" $log -> value]} {
                error "no ${type}_$name in the run $run"
            }
            dict set measured $type $name [expr {$value * 1e9}]
        }
    }
    return $measured
}

# each table of both edges at one point: measured against committed
proc rested_check {corner slew load {types {rising_edge falling_edge}} {names {cell_rise rise_transition cell_fall fall_transition}}} {
    set stated [committed_timing $corner $slew $load]
    set measured [rested_run $corner $slew $load]
    set result {}
    foreach type $types {
        foreach name $names {
            lappend result "$type $name" [rested_within [dict get $measured $type $name] [dict get $stated $type $name]]
        }
    }
    return $result
}

test char_dpg-11.1 {falling_edge cell_rise at ss, 0.01 ns and 4 fF from CLK resting high agrees with lib/} -body {
    rested_check $ss 0.01 0.004 falling_edge cell_rise
} -result {{falling_edge cell_rise} within}

set all_within {{rising_edge cell_rise} within {rising_edge rise_transition} within {rising_edge cell_fall} within {rising_edge fall_transition} within {falling_edge cell_rise} within {falling_edge rise_transition} within {falling_edge cell_fall} within {falling_edge fall_transition} within}
foreach {label corner slew load} {
    ss_first  ss 0.01 0.004
    ss_middle ss 0.12 0.02
    ss_last   ss 1    0.045
    tt_first  tt 0.01 0.004
    tt_middle tt 0.12 0.02
    tt_last   tt 1    0.045
} {
    test char_dpg-11.$label "both edges at $corner, $slew ns and $load pF after a stopped clock agree with lib/" -body {
        rested_check [dict get $corners $corner] $slew $load
    } -result $all_within
}

file delete -force $scratch
cleanupTests
