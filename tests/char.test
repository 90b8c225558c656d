# ------------------------------------------------------------------
# char.test : characteriser parsing, decks, checks and a corner re-run
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

# char.tcl sets its own ::here, so the test folder is taken after it
source [file join [file dirname [file normalize [info script]]] .. char char.tcl]
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases char]

close [file tempfile scratch agtile_char]
file delete $scratch
file mkdir $scratch

# The crafted logs are kept as .out files because the repository
# ignores *.log. Each is copied into a scratch run folder as run.log.
proc run_folder {name text} {
    set folder [file join $::scratch runs $name]
    files::write_text [file join $folder run.log] $text
    return $folder
}

proc case_folder {name} {
    return [run_folder $name [files::read_text [file join $::cases $name.out]]]
}

set corners [spice::corners]
set tt [dict get $corners tt]
set ss [dict get $corners ss]
set inverter [file join $root build extracted ag_inv_1.spice]

# ------------------------------------------------------------------
# result lines
# ------------------------------------------------------------------

test char-1.1 {a good result line parses into numbers} -body {
    spice::results [files::read_text [file join $cases result_good.out]]
} -result {{name point slew 1e-11 load 1e-15 delay_fall 1.38572E-11 level_t2 5.37075E-08}}

test char-1.2 {a field without a value sign fails} -body {
    spice::results [files::read_text [file join $cases result_garbled.out]]
} -returnCodes error -match glob -result {results: garbled field 'delay_fall' in 'result point *'}

test char-1.3 {a failed measure fails the run} -body {
    spice::results [files::read_text [file join $cases measure_failed.out]]
} -returnCodes error -result {results: ngspice reported: Error: measure  zz  trig(TRIG) : out of interval}

test char-1.4 {an empty measured value is never read as zero} -body {
    spice::results [files::read_text [file join $cases measure_no_value.out]]
} -returnCodes error -result {results: garbled field 'zz=' in 'result point good=1 zz='}

test char-1.9 {a bare result line fails} -body {
    spice::results [files::read_text [file join $cases result_bare.out]]
} -returnCodes error -result {results: garbled line 'result'}

test char-1.10 {an infinite value fails} -body {
    spice::results [files::read_text [file join $cases result_infinite.out]]
} -returnCodes error -result {results: delay_fall is 'inf', not a finite number, in 'result point slew=1e-11 delay_fall=inf'}

test char-1.11 {a value that is not a number fails} -body {
    spice::results [files::read_text [file join $cases result_nan.out]]
} -returnCodes error -result {results: delay_fall is 'nan', not a finite number, in 'result point slew=1e-11 delay_fall=nan'}

test char-1.5 {a log without a result line fails} -body {
    spice::results [files::read_text [file join $cases result_none.out]]
} -returnCodes error -result {results: the run printed no result line}

test char-1.6 {a missing run folder fails} -body {
    spice::log [file join $scratch runs absent]
} -returnCodes error -match glob -result {log: no run folder */runs/absent}

test char-1.7 {a run folder without its log fails} -setup {
    file mkdir [file join $scratch runs no_log]
} -body {
    spice::log [file join $scratch runs no_log]
} -returnCodes error -match glob -result {log: no run.log in */runs/no_log}

test char-1.8 {a run folder gives its log} -body {
    spice::log [case_folder result_good]
} -match glob -result "*\nresult point slew=1e-11 *"

# ------------------------------------------------------------------
# corners
# ------------------------------------------------------------------

test char-2.1 {the locked file gives tt and ss} -body {
    set found {}
    dict for {name corner} [spice::corners] {
        lappend found $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
    }
    set found
} -result {tt tt 1.2 25 ss ss 1.08 125}

test char-2.2 {a garbled line inside a corner fails} -body {
    spice::corners [file join $cases corner_garbled.toml]
} -returnCodes error -match glob -result {corners: */corner_garbled.toml:6: cannot read 'vdd       1.2'}

test char-2.3 {a corner without vdd fails} -body {
    spice::corners [file join $cases corner_no_vdd.toml]
} -returnCodes error -match glob -result {corners: */corner_no_vdd.toml:9: corner has no vdd}

test char-2.4 {a file with no corner fails} -body {
    spice::corners [file join $cases corner_none.toml]
} -returnCodes error -match glob -result {corners: */corner_none.toml holds no \[\[corner\]\]}

test char-2.5 {a missing file fails} -body {
    spice::corners [file join $cases absent.toml]
} -returnCodes error -match glob -result {corners: cannot read */absent.toml}

test char-2.7 {two corners of one name fail} -body {
    spice::corners [file join $cases corner_twice.toml]
} -returnCodes error -match glob -result {corners: */corner_twice.toml:9: a second corner named tt}

test char-2.6 {library names of the corners} -body {
    list [spice::library_name $tt] [spice::library_name $ss]
} -result {agtile_tt_1p20V_25C agtile_ss_1p08V_125C}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

proc inverter_deck {corner args} {
    deck::arc cell ag_inv_1 corner $corner header [spice::header $corner] \
        netlist $::inverter pin A output Y sense negative_unate side {} \
        slews {0.01 0.04} loads {0.001 0.004} settle 2.0 {*}$args
}

proc present {text lines} {
    set found [split $text \n]
    return [lmap line $lines {expr {$line in $found}}]
}

test char-3.1 {the arc deck loops over the grid in .control} -body {
    present [inverter_deck $tt] {
        .control
        {set num_threads=1}
        {foreach slew 1e-11 4e-11}
        {foreach load 1e-15 4e-15}
        {alterparam slew = $slew}
        {alterparam cload = $load}
        reset
        {tran 1e-12 $&tstop 0 5e-12}
        {meas tran delay_fall trig v(A) val=$&mid rise=1 targ v(Y) val=$&mid td=$&t1 fall=1}
        {meas tran transition_fall trig v(Y) val=$&high td=$&t1 fall=1 targ v(Y) val=$&low td=$&t1 fall=1}
        {meas tran delay_rise trig v(A) val=$&mid fall=1 targ v(Y) val=$&mid td=$&t2 rise=1}
        {meas tran transition_rise trig v(Y) val=$&low td=$&t2 rise=1 targ v(Y) val=$&high td=$&t2 rise=1}
        .endc
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test char-3.2 {the input is a straight ramp of slew/0.6} -body {
    present [inverter_deck $tt] {
        {.param ramp={slew/0.6} t1=1e-10 t2={t1+ramp+2e-09}}
        {vin A 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)}
        {let t2 = t1 + $slew / 0.6 + 2e-09}
        {let t3 = t2 + $slew / 0.6 + 2e-09}
    }
} -result {1 1 1 1}

test char-3.3 {thresholds and header follow the ss corner} -body {
    set text [inverter_deck $ss]
    set levels {}
    foreach name {low mid high} {
        regexp -line "^let $name = (\\S+)$" $text -> value
        lappend levels [format %.6g $value]
    }
    list $levels {*}[present $text [list \
        ".lib [spice::pdk_models]/models/cornerMOSlv.lib mos_ss" .temp\ 125 .param\ vdd=1.08]]
} -result {{0.216 0.54 0.864} 1 1 1}

test char-3.4 {the instance follows the port order of the netlist} -body {
    list [deck::instance $inverter ag_inv_1] \
        [deck::instance [file join $cases ports.spice] ag_inv_1] \
        {*}[present [inverter_deck $tt netlist [file join $cases ports.spice]] {{xdut VSS Y VDD A ag_inv_1}}]
} -result {{xdut A Y VDD VSS ag_inv_1} {xdut VSS Y VDD A ag_inv_1} 1}

test char-3.5 {a bad sense fails} -body {
    inverter_deck $tt sense non_unate
} -returnCodes error -result {arc: sense 'non_unate' is not positive_unate or negative_unate}

test char-3.6 {an empty slew list fails} -body {
    inverter_deck $tt slews {}
} -returnCodes error -result {arc: no slews}

test char-3.7 {a zero load fails} -body {
    inverter_deck $tt loads {0.001 0}
} -returnCodes error -result {arc: loads holds '0', not a positive number}

test char-3.8 {a negative load fails} -body {
    inverter_deck $tt loads {-0.001 0.004}
} -returnCodes error -result {arc: loads holds '-0.001', not a positive number}

test char-3.9 {the leakage power sums every source of a state} -body {
    set text [deck::leakage_op ag_nand_2 $tt [spice::header $tt] \
                  [file join $cases ports.spice] {{A 0 B 1} {A 1 B 1}} Y]
    present $text {
        {let power0 = -(1.2 * i(v.xstate0.vvdd) + 0 * i(v.xstate0.vin_A) + 1.2 * i(v.xstate0.vin_B))}
        {let power1 = -(1.2 * i(v.xstate1.vvdd) + 1.2 * i(v.xstate1.vin_A) + 1.2 * i(v.xstate1.vin_B))}
        {echo "result state1 power=$&power1 node_Y=$&node_Y_1"}
    }
} -result {1 1 1}

test char-3.10 {a prepared run folder holds the deck and the kit .spiceinit} -body {
    set folder [file join $scratch prepared]
    set command [spice::prepare $folder "* deck\n.end\n"]
    list $command [files::read_text [file join $folder run.sp]] [file exists [file join $folder .spiceinit]]
} -result [list {PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1} "* deck\n.end\n" 1]

# ------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------

proc grid_table {offset} {
    return [list index_1 {0.01 0.1} index_2 {0.001 0.01} \
                values [list [list [expr {$offset + 0.011}] [expr {$offset + 0.021}]] \
                             [list [expr {$offset + 0.031}] [expr {$offset + 0.041}]]]]
}

proc inverter_entry {leakage {table ""}} {
    set timing [dict create related_pin A timing_sense negative_unate]
    set power [dict create related_pin A]
    set offset 0
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        dict set timing $name [expr {$table eq "" ? [grid_table [incr offset]] : $table}]
    }
    foreach name {rise_power fall_power} {
        dict set power $name [expr {$table eq "" ? [grid_table [incr offset]] : $table}]
    }
    set input [dict create name A direction input capacitance 0.003 \
                   rise_capacitance 0.0029 fall_capacitance 0.0031 max_transition 0.1]
    set output [dict create name Y direction output function !A max_capacitance 0.01 \
                    timing [list $timing] power [list $power]]
    return [dict create name ag_inv_1 area 4.8384 leakage $leakage pins [list $input $output]]
}

test char-4.1 {more rows than index_1 entries fail} -body {
    liberty::check_table cell_rise [dict replace [grid_table 0] values {{1 2} {3 4} {5 6}}]
} -returnCodes error -result {table cell_rise: 3 rows for 2 index_1 entries}

test char-4.2 {a row longer than index_2 fails} -body {
    liberty::check_table cell_rise [dict replace [grid_table 0] values {{1 2} {3 4 5}}]
} -returnCodes error -result {table cell_rise: a row of 3 values for 2 index_2 entries}

test char-4.3 {an index that does not rise fails} -body {
    liberty::check_table cell_rise [dict replace [grid_table 0] index_2 {0.01 0.01}]
} -returnCodes error -result {table cell_rise: index_2 does not rise at 0.01}

test char-4.4 {a value that is not a number fails} -body {
    liberty::check_table cell_rise [dict replace [grid_table 0] values {{1 2} {3 nan4}}]
} -returnCodes error -result {liberty: 'nan4' is not a number}

test char-4.5 {cell leakage is the worst state, low state first} -body {
    liberty::cell_text [inverter_entry {{!A 9.5} {A 10.25}}]
} -match glob -result "*\n    cell_leakage_power : 10.25;\n*"

# Tcl's double takes these too, so the Liberty reader must not
foreach {number value} {4.9 inf 4.10 nan 4.11 0x10 4.12 1e 4.13 1..2} {
    test char-$number "'$value' is not a Liberty number" -body {
        liberty::number $value
    } -returnCodes error -result "liberty: '$value' is not a number"
}

test char-4.14 {decimals and exponents are Liberty numbers} -body {
    lmap value {1 -0.5 1e-05 .5 2. +3E2} {liberty::number $value}
} -result {1 -0.5 1e-05 0.5 2 300}

test char-4.15 {a character outside the Liberty syntax fails the reader} -body {
    liberty::parse "library (x) \{\n  time_unit = \"1ns\" ;\n\}\n"
} -returnCodes error -result {liberty: unexpected character '='}

test char-4.16 {comments and line continuations are no stray characters} -body {
    liberty::parse "library (x) \{ /* a # comment */\n  index_1 (\"1, \\\n 2\");\n\}\n"
} -result {{group library x {{attribute index_1 {{1,   2}}}}}}

test char-4.6 {cell leakage is the worst state, high state first} -body {
    liberty::cell_text [inverter_entry {{!A 10.25} {A 9.5}}]
} -match glob -result "*\n    cell_leakage_power : 10.25;\n*"

test char-4.7 {a cell without leakage states fails} -body {
    liberty::cell_text [inverter_entry {}]
} -returnCodes error -result {cell ag_inv_1: no leakage state}

test char-4.8 {every table reads back equal} -body {
    set library [lindex [liberty::groups [liberty::parse \
        [liberty::text agtile_test $tt [list [inverter_entry {{!A 9.5} {A 10.25}}]]]] library] 0]
    set cell [lindex [liberty::groups [lindex $library 3] cell] 0]
    set pin [lindex [liberty::groups [lindex $cell 3] pin] 1]
    set offset 0
    set equal {}
    foreach {group name} {timing cell_rise timing rise_transition timing cell_fall
                          timing fall_transition internal_power rise_power internal_power fall_power} {
        set body [lindex [liberty::groups [lindex $pin 3] $group] 0 3]
        set read [liberty::table [lindex [liberty::groups $body $name] 0]]
        set written [grid_table [incr offset]]
        lappend equal [expr {[dict get $read index_1] eq [dict get $written index_1]
                             && [dict get $read index_2] eq [dict get $written index_2]
                             && [dict get $read values] eq [dict get $written values]}]
    }
    set equal
} -result {1 1 1 1 1 1}

test char-4.9 {a failed write leaves no file and no .part} -body {
    set path [file join $scratch liberty agtile_test.lib]
    set bad [dict replace [grid_table 0] values {{1 2}}]
    list [catch {liberty::write $path agtile_test $tt [list [inverter_entry {{!A 1} {A 2}} $bad]]} message] \
        $message [file exists $path] [file exists $path.part]
} -result {1 {table cell_rise: 1 rows for 2 index_1 entries} 0 0}

# ------------------------------------------------------------------
# job pool
# ------------------------------------------------------------------

proc pool_jobs {label commands} {
    set jobs {}
    foreach {name command} $commands {
        set folder [file join $::scratch pool $label $name]
        file mkdir $folder
        lappend jobs [list $name $folder $command]
    }
    return $jobs
}

test char-5.1 {a failing job fails the pool and the rest still run} -body {
    set jobs [pool_jobs failing {first {exit 3} second {touch done} third {touch done}}]
    list [catch {pool::run $jobs 1} message] $message \
        [file exists [file join $scratch pool failing second done]] \
        [file exists [file join $scratch pool failing third done]]
} -match glob -result {1 {pool: 1 of 3 jobs failed:
  first: exit 3, see */pool/failing/first/job.out} 1 1}

test char-5.2 {good jobs give their times} -body {
    lsort [dict keys [pool::run [pool_jobs good {first {touch done} second {echo ok}}] 2]]
} -result {first second}

test char-5.3 {a missing run folder fails} -body {
    pool::run [list [list lost [file join $scratch pool absent] true]] 1
} -returnCodes error -match glob -result {pool: job lost has no run folder */pool/absent}

test char-5.4 {a job name given twice fails} -body {
    set jobs [pool_jobs twice {first true}]
    pool::run [concat $jobs $jobs] 1
} -returnCodes error -result {pool: job first is given twice}

foreach {label count result code} {
    garbled 4x  {pool: job count '4x' is not a positive integer} error
    zero    0   {pool: job count '0' is not a positive integer}  error
    one     1   1                                                ok
} {
    test char-5.5.$label "AGTILE_JOBS=$count" -setup {
        set saved [array get env AGTILE_JOBS]
        set env(AGTILE_JOBS) $count
    } -body {
        pool::slots
    } -cleanup {
        unset env(AGTILE_JOBS)
        array set env $saved
    } -returnCodes $code -result $result
}

# ------------------------------------------------------------------
# leakage states
# ------------------------------------------------------------------

set template [files::read_text [file join $cases leakage_op.out]]

foreach {label state0 state1 result code} {
    good         1.2         5.37075E-08 {{!A 37.4812} {A 78.5144}} ok
    near_rail    1.081       0.119       {{!A 37.4812} {A 78.5144}} ok
    half_rail    0.6         5.37075E-08 {*: Y rests at 0.6 V in state !A, not within 10 % of a rail} error
    past_high    1.079       5.37075E-08 {*: Y rests at 1.079 V in state !A, not within 10 % of a rail} error
    past_low     1.2         0.121       {*: Y rests at 0.121 V in state A, not within 10 % of a rail} error
    above_supply 1.321       5.37075E-08 {*: Y rests at 1.321 V in state !A, not within 10 % of a rail} error
    below_ground 1.2         -0.121      {*: Y rests at -0.121 V in state A, not within 10 % of a rail} error
    wrong_rail   5.37075E-08 5.37075E-08 {*: Y rests at 5.37075E-08 V in state !A, where its function gives 1} error
} {
    test char-6.$label "leakage with Y at $state0 V and $state1 V" -body {
        set folder [run_folder leakage_$label [string map [list @Y0@ $state0 @Y1@ $state1] $template]]
        lmap state [char::leakage_states $folder $tt ag_inv_1] {
            list [lindex $state 0] [format %.6g [lindex $state 1]]
        }
    } -returnCodes $code -match glob -result $result
}

test char-6.one_state {a log with fewer result lines than states fails} -body {
    char::leakage_states [case_folder leakage_one_state] $tt ag_inv_1
} -returnCodes error -match glob -result {*/leakage_one_state: 1 result lines for 2 states}

# ------------------------------------------------------------------
# arc tables
# ------------------------------------------------------------------

set arc [dict create output Y pin A sense negative_unate side {} index 0]

proc arc_delays {name} {
    set tables [char::arc_tables [case_folder $name] $::tt ag_inv_1 $::arc {0.01 0.04} {0.001 0.004}]
    lmap key {cell_fall cell_rise} {
        lmap row [dict get $tables $key] {lmap value $row {format %.6g $value}}
    }
}

test char-7.1 {a good log folds into rows of loads} -body {
    arc_delays arc_good
} -result {{{0.0138572 0.0208561} {0.0259654 0.0344407}} {{0.0155206 0.0244554} {0.0275655 0.0372262}}}

test char-7.2 {a level just inside the settling limit passes} -body {
    lindex [arc_delays arc_nearly_settled] 0 0
} -result {0.0138572 0.0208561}

test char-7.3 {a missing grid point fails} -body {
    arc_delays arc_missing_point
} -returnCodes error -match glob -result {*/arc_missing_point: 3 result lines for 4 grid points}

test char-7.4 {a level before t2 just past the settling limit fails} -body {
    arc_delays arc_unsettled
} -returnCodes error -match glob -result {*/arc_unsettled: 2.0 ns is too short to settle*at slew 0.01, load 0.001 (Y is 0.025 V before t2)}

test char-7.5 {a point off the slew grid fails} -body {
    arc_delays arc_wrong_slew
} -returnCodes error -match glob -result {*/arc_wrong_slew: point 3 has slew 4.0001e-11, the grid 0.04}

test char-7.6 {a point off the load grid fails} -body {
    arc_delays arc_wrong_load
} -returnCodes error -match glob -result {*/arc_wrong_load: point 2 has load 4.0001e-15, the grid 0.004}

# ------------------------------------------------------------------
# bends
# ------------------------------------------------------------------

foreach {label line result} {
    straight          {0 1 3}      {}
    steep_then_flat   {0 10 12}    1.5
    flat_then_steep   {0 1 21}     3
    ratio_4.9_first   {0 4.9 6.9}  {}
    ratio_5.1_first   {0 5.1 7.1}  1.5
    ratio_4.9_second  {0 1 10.8}   {}
    ratio_5.1_second  {0 1 11.2}   3
} {
    test char-8.$label "bend of $line over slews 1 2 4" -body {
        char::bends {1 2 4} [lmap value $line {list $value}]
    } -result $result

    test char-8.$label.loads "bend of $line over loads 1 2 4" -body {
        char::bends {1 2 4} [list $line] index_2
    } -result $result
}

# ------------------------------------------------------------------
# side states
# ------------------------------------------------------------------

set side_a {cell_rise {{1 4}} fall_power {{-0.2 0.3}}}
set side_b {cell_rise {{2 3}} fall_power {{-0.1 0.2}}}

test char-9.1 {the merge keeps the larger entry, first state first} -body {
    char::slowest $side_a $side_b
} -result {cell_rise {{2 4}} fall_power {{-0.1 0.3}}}

test char-9.2 {the merge keeps the larger entry, second state first} -body {
    char::slowest $side_b $side_a
} -result {cell_rise {{2 4}} fall_power {{-0.1 0.3}}}

test char-9.3 {tables of unequal size fail} -body {
    char::slowest {cell_rise {{1 4}}} {cell_rise {{2 3 5}}}
} -returnCodes error -match glob -result {*floating-point number*}

# ------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------

foreach {label function values result} {
    one          1        {}          1
    zero         0        {}          0
    not_zero     !0       {}          1
    input_and_1  {A & 1}  {A 1}       1
    input_and_0  {A * 0}  {A 1}       0
    inverter     !A       {A 0}       1
    xor          {A ^ B}  {A 1 B 1}   0
} {
    test char-11.$label "evaluate '$function'" -body {
        cells::evaluate $function $values
    } -result $result
}

foreach {label function result} {
    two          2        {evaluate: '2' is not a Liberty constant (0 or 1), in '2'}
    ten          10       {evaluate: '10' is not a Liberty constant (0 or 1), in '10'}
    two_ones     {1 1}    {evaluate: cannot evaluate '1 1'}
    one_zero     {1 0}    {evaluate: cannot evaluate '1 0'}
    empty        {}       {evaluate: '' names no input and no constant}
    blank        {  }     {evaluate: '  ' names no input and no constant}
    parentheses  ()       {evaluate: '()' names no input and no constant}
    bare_not     !        {evaluate: '!' names no input and no constant}
    no_value     {A & 1}  {evaluate: no value for A in 'A & 1'}
} {
    test char-11.$label "evaluate '$function' fails" -body {
        cells::evaluate $function {}
    } -returnCodes error -result $result
}

test char-11.constant {a function of no input is a constant} -body {
    lmap function {1 0 !0 A !(A&B)} {cells::constant $function}
} -result {1 1 1 0 0}

# ------------------------------------------------------------------
# tie cell
# ------------------------------------------------------------------

test char-12.1 {a cell of constant outputs has no arcs} -body {
    char::arcs ag_tiehl
} -result {}

test char-12.2 {its one state has no input and checks both outputs} -body {
    char::leakage_plan ag_tiehl
} -result {{{}} {HI LO}}

set template [files::read_text [file join $cases leakage_tie.out]]

foreach {label high low result code} {
    good      1.2          2.17586E-08  {{{} 30.5271}} ok
    near_rail 1.081        0.119        {{{} 30.5271}} ok
    hi_low    2.17586E-08  2.17586E-08  {*: HI rests at 2.17586E-08 V with no input, where its function gives 1} error
    lo_high   1.2          1.2          {*: LO rests at 1.2 V with no input, where its function gives 0} error
    swapped   2.17586E-08  1.2          {*: HI rests at 2.17586E-08 V with no input, where its function gives 1} error
    lo_mid    1.2          0.6          {*: LO rests at 0.6 V with no input, not within 10 % of a rail} error
} {
    test char-12.leakage_$label "tie leakage with HI at $high V and LO at $low V" -body {
        set folder [run_folder tie_$label [string map [list @HI@ $high @LO@ $low] $template]]
        lmap state [char::leakage_states $folder $tt ag_tiehl] {
            list [lindex $state 0] [format %.6g [lindex $state 1]]
        }
    } -returnCodes $code -match glob -result $result
}

proc tie_entry {args} {
    set high [dict merge [dict create name HI direction output function 1] $args]
    set low [dict create name LO direction output function 0]
    return [dict create name ag_tiehl area 6.4512 leakage {{{} 30.5271}} pins [list $high $low]]
}

test char-12.3 {constant pins carry their function and nothing else} -body {
    liberty::cell_text [tie_entry]
} -result {  cell (ag_tiehl) {
    area : 6.4512;
    cell_leakage_power : 30.5271;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }}

test char-12.4 {a constant pin with an arc fails} -body {
    liberty::cell_text [tie_entry timing [list [dict create related_pin A timing_sense positive_unate]]]
} -returnCodes error -result {cell ag_tiehl: output HI is the constant 1 and has arcs or a max_capacitance}

test char-12.5 {a constant pin with a max_capacitance fails} -body {
    liberty::cell_text [tie_entry max_capacitance 0.01]
} -returnCodes error -result {cell ag_tiehl: output HI is the constant 1 and has arcs or a max_capacitance}

test char-12.6 {an output with arcs and no max_capacitance fails} -body {
    set entry [inverter_entry {{!A 9.5} {A 10.25}}]
    dict set entry pins [list [lindex [dict get $entry pins] 0] \
                             [dict remove [lindex [dict get $entry pins] 1] max_capacitance]]
    liberty::cell_text $entry
} -returnCodes error -result {cell ag_inv_1: output Y has no max_capacitance}

test char-12.7 {the tie's Liberty reads back with both functions} -body {
    set library [lindex [liberty::groups [liberty::parse [liberty::text agtile_test $tt [list [tie_entry]]]] library] 0]
    set cell [lindex [liberty::groups [lindex $library 3] cell] 0]
    lmap pin [liberty::groups [lindex $cell 3] pin] {
        list [lindex $pin 2 0] [liberty::attribute [lindex $pin 3] function] \
            [llength [liberty::groups [lindex $pin 3] timing]]
    }
} -result {{HI 1 0} {LO 0 0}}

# ------------------------------------------------------------------
# largest slew and load, simulated again
# ------------------------------------------------------------------

# A deck of its own, not deck::arc, drives ag_inv_1 at tt with the
# largest slew into the largest load and checks the corner entry of
# the fall tables.
proc corner_check {} {
    global env root scratch
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set ngspice [file join $pdk_root ihp-sg13g2 libs.tech ngspice]

    # figures of the Liberty
    set library [liberty::read_library [file join $root build lib agtile_tt_1p20V_25C.lib]]
    foreach cell [liberty::groups [lindex $library 3] cell] {
        if {[lindex $cell 2 0] eq "ag_inv_1"} {
            set body [lindex $cell 3]
        }
    }
    foreach pin [liberty::groups $body pin] {
        set pins([lindex $pin 2 0]) [lindex $pin 3]
    }
    set slew [liberty::attribute $pins(A) max_transition]
    set load [liberty::attribute $pins(Y) max_capacitance]
    set timing [lindex [liberty::groups $pins(Y) timing] 0 3]
    foreach name {cell_fall fall_transition} {
        set table [liberty::table [lindex [liberty::groups $timing $name] 0]]
        if {[lindex [dict get $table index_1] end] != $slew || [lindex [dict get $table index_2] end] != $load} {
            error "$name: corner [lindex [dict get $table index_1] end] ns, [lindex [dict get $table index_2] end] pF\
                   is not max_transition $slew ns, max_capacitance $load pF"
        }
        set liberty($name) [lindex [dict get $table values] end end]
    }

    # deck
    set vdd 1.2
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set start 1e-10
    set stop [expr {$start + $ramp + 2e-9}]
    set netlist [file join $root build extracted ag_inv_1.spice]
    regexp -line {^\.subckt\s+ag_inv_1\s+(.*)$} [files::read_text $netlist] -> ports
    set deck [join [list \
        "* ag_inv_1 at the largest slew and load of tt" \
        ".lib $ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" \
        ".include $netlist" \
        "vsupply VDD 0 $vdd" \
        "vground VSS 0 0" \
        "vin A 0 pwl(0 0 $start 0 [expr {$start + $ramp}] $vdd)" \
        "x1 $ports ag_inv_1" \
        "cload Y 0 [expr {$load * 1e-12}]" \
        ".tran 1p $stop 0 2p" \
        ".meas tran delay trig v(A) val=[expr {0.5 * $vdd}] rise=1 targ v(Y) val=[expr {0.5 * $vdd}] fall=1" \
        ".meas tran transition trig v(Y) val=[expr {0.8 * $vdd}] fall=1 targ v(Y) val=[expr {0.2 * $vdd}] fall=1" \
        ".end"] \n]

    # run
    set folder [file join $scratch corner]
    files::write_text [file join $folder check.sp] $deck\n
    file copy -force [file join $ngspice .spiceinit] [file join $folder .spiceinit]
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 ngspice -b check.sp > check.log 2>&1} sh $folder
    set log [files::read_text [file join $folder check.log]]

    set result {}
    foreach {measure name} {delay cell_fall transition fall_transition} {
        if {![regexp -line "^$measure\\s+=\\s+(\\S+)" $log -> value]} {
            error "no $measure in [file join $folder check.log]"
        }
        set ratio [expr {$value * 1e9 / $liberty($name)}]
        lappend result $name [expr {abs($ratio - 1) <= 0.1 ? "within 10 %" : "off by [format %.1f [expr {($ratio - 1) * 100}]] %"}]
    }
    return $result
}

test char-10.1 {fall delay and transition at the corner agree with the tables} -body {
    corner_check
} -result {cell_fall {within 10 %} fall_transition {within 10 %}}

file delete -force $scratch
cleanupTests
