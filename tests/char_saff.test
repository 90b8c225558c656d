# ------------------------------------------------------------------
# char_saff.test : latch characterisation and its second runs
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
set cases [file join $here cases char saff]

close [file tempfile scratch agtile_saff]
file delete $scratch
file mkdir $scratch

set corners [spice::corners]
set tt [dict get $corners tt]
set ss [dict get $corners ss]
set netlist [file join $root build extracted ag_ndetsaff.spice]

# ------------------------------------------------------------------
# try waves
# ------------------------------------------------------------------

# The template with the output going from its old to its new level
# across half vdd at delay s after the enable's rise (1.25e-10 s), and
# its dip and end levels. Defaults: a rise that holds.
proc wave_case {name delay args} {
    set cross [expr {1.25e-10 + $delay}]
    set values [dict merge [list @OLD@ 0 @NEW@ 1.2 @DIP@ 1.2 @END@ 1.2 \
                                @BEFORE@ [format %.8e [expr {$cross - 1e-12}]] \
                                @AFTER@ [format %.8e [expr {$cross + 1e-12}]]] $args]
    set path [file join $::scratch waves $name.txt]
    files::write_text $path [string map $values [files::read_text [file join $::cases wave_template.txt]]]
    return $path
}

proc falling {args} {
    return [list @OLD@ 1.2 @NEW@ 0 @DIP@ 0 @END@ 0 {*}$args]
}

# The search cases below were written for a PULS pulse of 0.6 ns at a
# slew of 0.12 ns; the cell table's own widths are tested on their own.
dict set cells::table ag_ndetsaff pulse {tt 0.6 ss 0.6}

test char_saff-0.1 {the enable pulse is the corner's width, or the ramp and 50 ps} -body {
    set saved $cells::table
    dict set cells::table ag_ndetsaff pulse {tt 0.242 ss 0.391}
    set widths [list [cells::pulse_width ag_ndetsaff tt 0.19] [cells::pulse_width ag_ndetsaff tt 0.193] \
                    [cells::pulse_width ag_ndetsaff ss 0.2]]
    set cells::table $saved
    lmap width $widths {format %.4g $width}
} -result {0.242 0.243 0.391}

test char_saff-0.2 {a corner with no pulse width fails} -body {
    cells::pulse_width ag_ndetsaff nokit 0.1
} -returnCodes error -result {cells: no enable pulse of ag_ndetsaff at corner nokit}

proc search {kind edge args} {
    dict merge [char::latch_search $::tt ag_ndetsaff $::netlist $kind $edge 0.12 0.12] $args
}

test char_saff-1.1 {the delay runs from the enable's rise to the output's crossing} -body {
    set samples [char::wave [wave_case delay 2e-10]]
    lmap value [char::capture_delay $samples 1.2 1] {format %.4g $value}
} -result {1 2e-10}

# a reference of 200 ps, so the bound lies at 210 ps
foreach {label edge delay result} {
    rise_inside rise 2.0998e-10 1
    rise_past   rise 2.1002e-10 0
    fall_inside fall 2.0998e-10 1
    fall_past   fall 2.1002e-10 0
} {
    test char_saff-1.$label "a setup point with data $edge and a delay of $delay s" -body {
        set levels [expr {$edge eq "rise" ? {} : [falling]}]
        char::latch_passes [search setup $edge reference 2e-10] [char::wave [wave_case $label $delay {*}$levels]]
    } -result $result
}

foreach {label edge end result} {
    rise_inside rise 1.0801 1
    rise_past   rise 1.0799 0
    fall_inside fall 0.1199 1
    fall_past   fall 0.1201 0
} {
    test char_saff-2.$label "a capture with data $edge that ends at $end V" -body {
        set levels [expr {$edge eq "rise" ? [list @END@ $end] : [falling @END@ $end]}]
        list [char::latch_passes [search capture $edge] [char::wave [wave_case capture_$label 2e-10 {*}$levels]]] \
            [char::latch_passes [search setup $edge reference 2e-10] [char::wave [wave_case setup_$label 2e-10 {*}$levels]]]
    } -result [list $result $result]
}

# A hold search on a data rise returns data high, so the output must
# keep the low level it captured, and the other way round.
foreach {label edge dip result} {
    high_inside fall 1.0801 1
    high_past   fall 1.0799 0
    low_inside  rise 0.1199 1
    low_past    rise 0.1201 0
} {
    test char_saff-3.$label "a hold with data returning on its $edge and a dip to $dip V" -body {
        set levels [expr {$edge eq "fall" ? [list @DIP@ $dip] : [falling @DIP@ $dip]}]
        char::latch_passes [search hold $edge] [char::wave [wave_case hold_$label 2e-10 {*}$levels]]
    } -result $result
}

test char_saff-3.never {an output that never reaches the captured level does not keep it} -body {
    char::latch_passes [search hold fall] [char::wave [wave_case never 2e-10 @NEW@ 1.0799 @DIP@ 1.0799 @END@ 1.0799]]
} -result 0

test char_saff-3.no_enable {a wave whose enable never rises fails} -body {
    set path [wave_case no_enable 2e-10]
    files::write_text $path [regsub -all -line {^( \S+\s+)1\.20000000e\+00} [files::read_text $path] {\10.00000000e+00}]
    char::capture_delay [char::wave $path] 1.2 1
} -returnCodes error -result {capture_delay: the enable never rises through 0.6 V}

# ------------------------------------------------------------------
# searches
# ------------------------------------------------------------------

test char_saff-4.1 {setup, hold and capture brackets at slews of 0.12 ns, tt} -body {
    lmap kind {setup hold capture} {
        set found [search $kind rise]
        list [format %.4g [dict get $found low]] [format %.4g [dict get $found high]]
    }
} -result {{0.4 1.6} {-0.5 0.3} {0.21 0.8}}

test char_saff-4.2 {the capture bracket starts at its own bottom where the ramp is short} -body {
    dict get [char::latch_search $tt ag_ndetsaff $netlist capture fall 0.01 0.01] low
} -result 0.05

test char_saff-4.3 {the stored level and the data levels of each kind} -body {
    lmap kind {setup hold capture} {char::latch_levels [search $kind rise]}
} -result {{0 0 1} {1 0 1} {0 1 1}}

# With both slews at 0.12 ns (ramps of 0.2 ns) the pulse is 0.6 ns
# wide, 50 % to 50 %, so it falls through half vdd 0.7 ns after it
# starts to rise.
proc try_times {try} {
    lmap key {pulse_start pulse_end data_start stop} {format %.4g [expr {[dict get $try $key] * 1e9}]}
}

test char_saff-4.4 {the top setup try sets data the lead before the enable starts to rise} -body {
    try_times [char::latch_try [search setup rise] 1.6 0]
} -result {1.1 1.7 0.1 2.9}

test char_saff-4.5 {a late setup try starts with the enable and sets data inside the pulse} -body {
    try_times [char::latch_try [search setup rise] 0.4 0]
} -result {0.1 0.7 0.3 1.9}

test char_saff-4.6 {the bottom hold try returns data as the enable reaches vdd} -body {
    try_times [char::latch_try [search hold fall] -0.5 0]
} -result {0.1 0.7 0.2 1.9}

test char_saff-4.7 {a capture try has no data edge before its stop} -body {
    try_times [char::latch_try [search capture rise] 0.3 0]
} -result {0.1 0.4 2.6 1.6}

test char_saff-4.8 {the steps of a search: both ends first, then the middle} -body {
    list [lmap value [char::latch_values [search setup rise]] {format %.4g $value}] \
        [char::latch_values [search setup rise step 2 low 0.4 high 0.6]] \
        [char::latch_done [search setup rise step $char::latch_steps]] \
        [char::latch_done [search setup rise step [expr {$char::latch_steps + 1}]]]
} -result {{0.4 1.6} 0.5 0 1}

set early [wave_case early 2e-10]
set late  [wave_case late 3e-10]
set lost  [wave_case lost 2e-10 @END@ 0.6]

test char_saff-5.1 {the first setup step takes its reference from the top} -body {
    set next [char::latch_next [search setup rise] here [list 0.4 [char::wave $late] 1.6 [char::wave $early]]]
    list [format %.4g [dict get $next reference]] [format %.4g [dict get $next low]] [dict get $next high] [dict get $next step]
} -result {2e-10 0.4 1.6 1}

test char_saff-5.2 {a top that does not capture fails} -body {
    char::latch_next [search setup rise] here [list 0.4 [char::wave $late] 1.6 [char::wave $lost]]
} -returnCodes error -result {here: setup of data rise at enable slew 0.12 ns, data slew 0.12 ns: the output does not capture data set early}

test char_saff-5.3 {a bottom that already passes fails} -body {
    char::latch_next [search setup rise] here [list 0.4 [char::wave $early] 1.6 [char::wave $early]]
} -returnCodes error -result {here: setup of data rise at enable slew 0.12 ns, data slew 0.12 ns: the bottom of the search, 0.4 ns, already passes}

test char_saff-5.4 {a hold top that does not keep the level fails} -body {
    char::latch_next [search hold fall] here [list -0.5 [char::wave $lost] 0.3 [char::wave $lost]]
} -returnCodes error -result {here: hold of data fall at enable slew 0.12 ns, data slew 0.12 ns: the top of the search, 0.3 ns, fails}

test char_saff-5.5 {a passing middle becomes the top, a failing one the bottom} -body {
    set now [search setup rise step 3 low 0.4 high 0.6 reference 2e-10]
    list [dict get [char::latch_next $now here [list 0.5 [char::wave $early]]] high] \
        [dict get [char::latch_next $now here [list 0.5 [char::wave $late]]] low]
} -result {0.5 0.5}

# A run folder of one group: the log of its tries and one wave file
# for each, a copy of the given case.
proc group_case {name searches waves {lines ""}} {
    set group [lrange [lindex [dict keys $searches] 0] 0 3]
    set folder [char::latch_folder [file join $::scratch $name] $group 0]
    if {$lines eq ""} {
        set index 0
        dict for {key found} $searches {
            foreach value [char::latch_values $found] {
                lappend lines "result try index=$index value=[format %.9g [expr {$value * 1e-9}]]"
                incr index
            }
        }
    }
    file mkdir $folder
    set index 0
    foreach wave $waves {
        if {$wave ne ""} {
            file copy -force $wave [file join $folder try$index.txt]
        }
        incr index
    }
    files::write_text [file join $folder run.log] \
        [string map [list @RESULTS@ [join $lines \n]] [files::read_text [file join $::cases try_log.out]]]
    return [file join $::scratch $name]
}

set group [dict create {tt ag_ndetsaff setup rise 0.12 0.12} [search setup rise]]

test char_saff-6.1 {a group's run moves each of its searches on} -body {
    set run [group_case good $group [list $late $early]]
    set next [dict get [char::latch_step $run $group] {tt ag_ndetsaff setup rise 0.12 0.12}]
    list [dict get $next step] [format %.4g [dict get $next reference]]
} -result {1 2e-10}

test char_saff-6.2 {a run folder without its log fails} -body {
    set run [file join $scratch no_log]
    file mkdir [char::latch_folder $run {tt ag_ndetsaff setup rise} 0]
    char::latch_step $run $group
} -returnCodes error -match glob -result {log: no run.log in */setup_rise_0}

test char_saff-6.3 {an unfinished run with fewer result lines than tries fails} -body {
    char::latch_step [group_case short $group [list $late] {{result try index=0 value=4e-10}}] $group
} -returnCodes error -match glob -result {*/setup_rise_0: 1 result lines for 2 tries}

test char_saff-6.4 {a garbled result line fails} -body {
    char::latch_step [group_case garbled $group [list $late $early] \
        {{result try index=0 value=4e-10} {result try index=1 value}}] $group
} -returnCodes error -result {results: garbled field 'value' in 'result try index=1 value'}

test char_saff-6.5 {a result line of another try fails} -body {
    char::latch_step [group_case other $group [list $late $early] \
        {{result try index=0 value=4e-10} {result try index=1 value=1.3e-09}}] $group
} -returnCodes error -match glob -result {*/setup_rise_0: result line 2 is not try 1 at 1.6 ns}

test char_saff-6.6 {a missing wave file fails} -body {
    char::latch_step [group_case no_wave $group [list $late ""]] $group
} -returnCodes error -match glob -result {wave: cannot read */setup_rise_0/try1.txt}

test char_saff-6.7 {a try whose output starts at the other level fails} -body {
    char::latch_step [group_case flipped $group [list $late [wave_case flipped 2e-10 @OLD@ 1.2]]] $group
} -returnCodes error -match glob -result {*/setup_rise_0: try 1 starts with the output at 1.2 V, not at the stored level 0 V}

test char_saff-6.8 {a failed measure in the log fails} -body {
    char::latch_step [group_case failed $group [list $late $early] \
        {{result try index=0 value=4e-10} {Error: measure  x  trig(TRIG) : out of interval}}] $group
} -returnCodes error -result {results: ngspice reported: Error: measure  x  trig(TRIG) : out of interval}

# the longest capture window over both data levels, either one longer
foreach {label rise fall} {
    rise_longer 0.31 0.29
    fall_longer 0.29 0.31
} {
    test char_saff-7.$label "min_pulse_width is the longer search ($label)" -body {
        set searches [dict create \
            {tt ag_ndetsaff capture rise 0.12 0.01} [search capture rise step 8 high $rise] \
            {tt ag_ndetsaff capture fall 0.12 0.01} [search capture fall step 8 high $fall] \
            {tt ag_ndetsaff capture rise 0.01 0.01} [search capture rise step 8 high 0.2]]
        dict get [char::latch_results $searches] tt ag_ndetsaff width
    } -result 0.31
}

test char_saff-7.unfinished {a search that has not finished fails} -body {
    char::latch_results [dict create {tt ag_ndetsaff hold rise 0.12 0.12} [search hold rise step 3]]
} -returnCodes error -result {char: the hold search of ag_ndetsaff at tt has not finished}

test char_saff-7.slews {the setup and hold slews are the first, middle and fourth of the grid} -body {
    char::constraint_slews
} -result {0.01 0.12 0.35}

# ------------------------------------------------------------------
# enable arc tables
# ------------------------------------------------------------------

# the good log with one field of one result line (from 1) changed
proc enable_log {name {line 0} {key ""} {value ""}} {
    set lines {}
    set index 0
    foreach text [split [files::read_text [file join $::cases enable_good.out]] \n] {
        if {[string match "result *" $text] && [incr index] == $line} {
            if {$value eq ""} {
                continue
            }
            regsub "$key=\\S+" $text "$key=$value" text
        }
        lappend lines $text
    }
    set folder [file join $::scratch enable $name]
    files::write_text [file join $folder run.log] [join $lines \n]
    return $folder
}

proc enable_tables {folder} {
    char::latch_tables $folder $::tt ag_ndetsaff {0.01 0.04} {0.001 0.004}
}

proc rounded {rows} {
    lmap row $rows {lmap value $row {format %.6g $value}}
}

test char_saff-8.1 {a good log folds into rows of loads} -body {
    set tables [enable_tables [enable_log good]]
    lmap key {cell_rise cell_fall} {rounded [dict get $tables $key]}
} -result {{{0.14517 0.155943} {0.156733 0.167559}} {{0.15205 0.178111} {0.16351 0.189827}}}

# Energy at slew 0.01 ns and load 1 fF from the first result line:
#   rise  1.2 * 19.3724 fC - 1.2 * 94.03 nA * 1.01667 ns - 1.44 fJ = 21.692 fJ
#   fall  1.2 * 18.9891 fC - 1.2 * 89.98 nA * 1.01667 ns = 22.677 fJ
# and the enable's capacitance is its charge over vdd.
test char_saff-8.2 {energy and enable capacitance of a point} -body {
    set tables [enable_tables [enable_log energy]]
    lmap key {rise_power fall_power rise_capacitance fall_capacitance} {
        format %.5g [lindex [dict get $tables $key] 0 0]
    }
} -result {0.021692 0.022677 0.0062798 0.0055826}

foreach {label line key value code result} {
    high_inside    2 level_t3 1.2239  ok    {}
    high_past      2 level_t3 1.2241  error {*: 1.0 ns is too short to settle at slew 0.01, load 0.004 (Q is 1.2241 V before t3)}
    low_past       3 level_t4 0.0241  error {*: 1.0 ns is too short to settle at slew 0.04, load 0.001 (Q is 0.0241 V before t4)}
    missing_point  4 slew     {}      error {*: 3 result lines for 4 grid points}
    wrong_load     2 load     4.001e-15 error {*: point 2 has load 4.001e-15, the grid 0.004}
    not_number     1 delay_fall nan   error {results: delay_fall is 'nan', not a finite number, in *}
} {
    test char_saff-8.$label "a log with $key of point $line at '$value'" -body {
        enable_tables [enable_log $label $line $key $value]
        list
    } -returnCodes $code -match glob -result $result
}

# ------------------------------------------------------------------
# leakage states
# ------------------------------------------------------------------

test char_saff-9.0 {the settled voltages reach the .op as .nodeset lines} -body {
    set command [lindex [char::leakage_job [file join $scratch job] $tt ag_ndetsaff $netlist] 2]
    expr {[string first {settle.log 2>&1 && sed -e 's/^\.ic /.nodeset /' nodes.txt > nodeset.txt && } $command] > 0}
} -result 1

test char_saff-9.1 {the states store both levels with the enable low and follow data with it high} -body {
    lassign [char::leakage_plan ag_ndetsaff] states nodes
    list [lmap state $states {cells::when $state}] $nodes
} -result {{!D&!PULS&!Q !D&!PULS&Q D&!PULS&!Q D&!PULS&Q !D&PULS&!Q D&PULS&Q} {Q QB SB RB}}

test char_saff-9.2 {a state of data apart from its stored level changes data after the capture} -body {
    lassign [char::latch_states ag_ndetsaff {{D 0 PULS 0 Q 1} {D 1 PULS 1 Q 1}}] inputs waves
    list $inputs $waves
} -result {{{D 0 PULS 0} {D 1 PULS 1}} {{PULS {0 {vdd} 3e-10 {vdd} 3.2e-10 0} D {0 {vdd} 6e-10 {vdd} 6.2e-10 0}} {}}}

foreach {label level code result} {
    good       2.4e-07   ok    {!D&!PULS&!Q 320.334 !D&!PULS&Q 320.9 D&!PULS&!Q 318.784 D&!PULS&Q 318.217 !D&PULS&!Q 364.453 D&PULS&Q 362.337}
    near_rail  0.1199    ok    {!D&!PULS&!Q 320.334 !D&!PULS&Q 320.9 D&!PULS&!Q 318.784 D&!PULS&Q 318.217 !D&PULS&!Q 364.453 D&PULS&Q 362.337}
    past_rail  0.1201    error {*: SB rests at 0.1201 V in state D&!PULS&Q, not within 10 % of a rail}
    half_rail  0.6       error {*: SB rests at 0.6 V in state D&!PULS&Q, not within 10 % of a rail}
    wrong_rail 1.2       error {*: SB rests at 1.2 V in state D&!PULS&Q, where its function gives 0}
} {
    test char_saff-9.$label "leakage with SB of D&!PULS&Q at $level V" -body {
        set folder [file join $scratch leakage $label]
        files::write_text [file join $folder run.log] \
            [string map [list @SB3@ $level] [files::read_text [file join $cases leakage_op.out]]]
        concat {*}[lmap state [char::leakage_states $folder $tt ag_ndetsaff] {
            list [lindex $state 0] [format %.6g [lindex $state 1]]
        }]
    } -returnCodes $code -match glob -result $result
}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

proc present {text lines} {
    set found [split $text \n]
    return [lmap line $lines {expr {$line in $found}}]
}

proc tries_deck {args} {
    set try [char::latch_try [search setup rise] 1.6 0]
    deck::latch_tries cell ag_ndetsaff corner $::tt header [spice::header $::tt] netlist $::netlist \
        enable PULS data D output Q load 0.03 levels {0 1.2} \
        nodeset {Q 0 xdut.QB 1.2 xdut.SB 1.2 xdut.RB 0} tries [list $try] title "setup tries" {*}$args
}

test char_saff-10.1 {a try deck starts from the stored state and pulses the enable} -body {
    present [tries_deck] {
        {* ag_ndetsaff setup tries at tt}
        {.nodeset v(Q)=0 v(xdut.QB)=1.2 v(xdut.SB)=1.2 v(xdut.RB)=0}
        {vdata D 0 pwl(0 0 {data_start} 0 {data_start+data_ramp} 1.2)}
        {cload Q 0 3e-14}
        {alterparam pulse_start = 1.1e-09}
        {tran 1e-12 2.9e-09 0 1e-11}
        {wrdata try0.txt v(PULS) v(Q)}
        {echo "result try index=0 value=1.6e-09"}
    }
} -result {1 1 1 1 1 1 1 1}

test char_saff-10.2 {a try with its pulse ending before it has risen fails} -body {
    tries_deck tries [list [dict replace [char::latch_try [search setup rise] 1.6 0] pulse_end 1.2e-09]]
} -returnCodes error -result {latch_tries: try 0 has its edges out of order}

test char_saff-10.3 {a try without a stop fails} -body {
    tries_deck tries [list [dict remove [char::latch_try [search setup rise] 1.6 0] stop]]
} -returnCodes error -result {latch_tries: a try has no number stop}

test char_saff-10.4 {the enable arc deck rises twice, with data set the lead before} -body {
    present [deck::latch_arc cell ag_ndetsaff corner $tt header [spice::header $tt] netlist $netlist \
                 enable PULS data D output Q slews {0.01 0.04} loads {0.001 0.004} settle 1.0] {
        {.param ramp={slew/0.6} t1=9e-10 t2={t1+ramp+1e-09} t3={t2+ramp+9e-10}}
        {meas tran delay_rise trig v(PULS) val=$&mid td=$&t1 rise=1 targ v(Q) val=$&mid td=$&t1 rise=1}
        {meas tran delay_fall trig v(PULS) val=$&mid td=$&t3 rise=1 targ v(Q) val=$&mid td=$&t3 fall=1}
        {meas tran input_fall integ i(venable) from=$&t2 to=$&enable_low}
    }
} -result {1 1 1 1}

test char_saff-10.5 {the leakage .op reads .nodeset lines and probes nodes inside the cell} -body {
    present [deck::leakage_op ag_ndetsaff $tt [spice::header $tt] $netlist {{D 1 PULS 0}} {Q SB}] {
        {.include nodeset.txt}
        {let node_Q_0 = v(xstate0.Q)}
        {let node_SB_0 = v(xstate0.xdut.SB)}
    }
} -result {1 1 1}

# ------------------------------------------------------------------
# Liberty and Verilog writers
# ------------------------------------------------------------------

proc flat {value {rows 2} {columns 2}} {
    return [lrepeat $rows [lrepeat $columns $value]]
}

# an arc of both input pins, with delays of 0.3 and 0.5 ns
proc arc {delay} {
    set tables [dict create rise_capacitance [flat 0.0028] fall_capacitance [flat 0.0030] \
                    rise_power [flat 0.04] fall_power [flat 0.06]]
    foreach name {cell_rise cell_fall} {
        dict set tables $name [flat $delay]
    }
    foreach name {rise_transition fall_transition} {
        dict set tables $name [flat 0.1]
    }
    return [list {{0.01 0.04} {0.001 0.004}} $tables]
}

# setup and hold of each data edge, the middle entries given
proc results {setup_rise setup_fall hold_rise hold_fall} {
    set results [dict create width 0.24]
    foreach {kind edge middle} [list setup rise $setup_rise setup fall $setup_fall \
                                    hold rise $hold_rise hold fall $hold_fall] {
        foreach enable_slew {0.01 0.12 0.35} {
            foreach data_slew {0.01 0.12 0.35} {
                set value [expr {$enable_slew == 0.12 && $data_slew == 0.12 ? $middle : $middle - 0.05}]
                dict set results $kind $edge $enable_slew $data_slew $value
            }
        }
    }
    return $results
}

proc latch_entry {{results ""}} {
    if {$results eq ""} {
        set results [results 0.8 0.9 -0.2 -0.1]
    }
    set pins [char::latch_pins ag_ndetsaff [arc 0.3] [arc 0.5] $results]
    return [dict create name ag_ndetsaff area 33.8688 leakage {{!D&!PULS&!Q 320.3} {D&PULS&Q 362.3}} \
                latch {names {IQ IQN} enable PULS data_in D} pins $pins]
}

test char_saff-11.1 {the cell states its latch, its constraints and its pulse width} -body {
    present [liberty::cell_text [latch_entry]] [list \
        "    cell_leakage_power : 362.3;" \
        "    latch (IQ, IQN) \{" \
        "      enable : \"PULS\";" \
        "      data_in : \"D\";" \
        "        timing_type : setup_falling;" \
        "        timing_type : hold_falling;" \
        "        rise_constraint (constraint_template) \{" \
        "        fall_constraint (constraint_template) \{" \
        "          index_1 (\"0.01, 0.12, 0.35\");" \
        "      clock : true;" \
        "      min_pulse_width_high : 0.24;" \
        "      function : \"IQ\";" \
        "        timing_type : rising_edge;" \
        "        timing_sense : positive_unate;"]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test char_saff-11.2 {the constraints read back against the enable, rows by enable slew} -body {
    set library [lindex [liberty::groups [liberty::parse \
        [liberty::text agtile_test $tt [list [latch_entry]]]] library] 0]
    set pins [verilog::cells $library]
    set setup [dict get $pins ag_ndetsaff D constraints setup_falling]
    list [dict get $setup related] [dict get $setup rise_constraint values] \
        [dict get $pins ag_ndetsaff Q latch] [dict get $pins ag_ndetsaff PULS min_pulse_width_high]
} -result {PULS {{0.75 0.75 0.75} {0.75 0.8 0.75} {0.75 0.75 0.75}} {names {IQ IQN} enable PULS data_in D} 0.24}

test char_saff-11.3 {the library names the constraint template} -body {
    present [liberty::text agtile_test $tt [list [latch_entry]]] [list \
        "  lu_table_template (constraint_template) \{" \
        "    variable_1 : related_pin_transition;" \
        "    variable_2 : constrained_pin_transition;"]
} -result {1 1 1}

proc latch_models {{results ""}} {
    set library [lindex [liberty::groups [liberty::parse \
        [liberty::text agtile_test $::tt [list [latch_entry $results]]]] library] 0]
    return [verilog::cells $library]
}

test char_saff-12.1 {the model is a latch with its delays, constraints and width} -body {
    verilog::model ag_ndetsaff [list [latch_models]]
} -result {// ag_ndetsaff.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_ndetsaff (D, PULS, Q);
  input D;
  input PULS;
  output Q;
  reg IQ;
  always @(D or PULS)
    if (PULS === 1'b1)
      IQ = D;
    else if (PULS !== 1'b0 && IQ !== D)
      IQ = 1'bx;
  buf (Q, IQ);
  specify
    (D => Q) = (0.300, 0.300);
    (posedge PULS => (Q +: D)) = (0.500, 0.500);
    $setup(D, negedge PULS, 0.900);
    $hold(negedge PULS, D, -0.100);
    $width(posedge PULS, 0.240);
  endspecify
endmodule
`endcelldefine
}

# the larger middle entry of the two data edges, either one larger
foreach {label results setup hold} {
    rise_larger {0.9 0.8 -0.1 -0.2} 0.900 -0.100
    fall_larger {0.8 0.9 -0.2 -0.1} 0.900 -0.100
} {
    test char_saff-12.$label "setup and hold take the larger data edge ($label)" -body {
        set text [verilog::model ag_ndetsaff [list [latch_models [results {*}$results]]]]
        present $text [list "    \$setup(D, negedge PULS, $setup);" "    \$hold(negedge PULS, D, $hold);"]
    } -result {1 1}
}

test char_saff-12.4 {a library without the hold fails} -body {
    set models [latch_models]
    dict unset models ag_ndetsaff D constraints hold_falling
    verilog::model ag_ndetsaff [list $models]
} -returnCodes error -result {ag_ndetsaff: D has no hold_falling arc}

test char_saff-12.5 {a second library without the enable arc fails} -body {
    set other [latch_models]
    dict unset other ag_ndetsaff Q edges PULS
    verilog::model ag_ndetsaff [list [latch_models] $other]
} -returnCodes error -result {ag_ndetsaff: a library has no Q edges PULS rising_edge cell_rise}

test char_saff-12.6 {an input timing type the writer does not model fails} -body {
    set text [string map {"timing_type : hold_falling" "timing_type : recovery_falling"} \
                  [liberty::text agtile_test $tt [list [latch_entry]]]]
    verilog::cells [lindex [liberty::groups [liberty::parse $text] library] 0]
} -returnCodes error -result {cell ag_ndetsaff: input D has a recovery_falling arc, which this writer does not model}

# Icarus with the model: transparent while PULS is high, holding
# while it is low, each change after its path delay.
test char_saff-12.7 {the model latches in icarus} -body {
    set folder [file join $scratch icarus]
    files::write_text [file join $folder ag_ndetsaff.v] [verilog::model ag_ndetsaff [list [latch_models]]]
    files::write_text [file join $folder bench.v] [join {
        "`timescale 1ns/1ps"
        "module bench;"
        "  reg D, PULS;"
        "  wire Q;"
        "  ag_ndetsaff unit (.D(D), .PULS(PULS), .Q(Q));"
        "  initial begin"
        "    $monitor(\"%0t %b\", $realtime, Q);"
        "    D = 0; PULS = 1;"
        "    #2 PULS = 0;"
        "    #2 D = 1;"
        "    #2 PULS = 1;"
        "    #2 PULS = 0;"
        "    #2 D = 0;"
        "    #2 $finish;"
        "  end"
        "endmodule"
    } \n]\n
    exec iverilog -g2012 -gspecify -o [file join $folder bench.vvp] \
        [file join $folder ag_ndetsaff.v] [file join $folder bench.v] 2>@1
    set lines [split [string trim [exec vvp -n [file join $folder bench.vvp]]] \n]
    lsearch -all -inline -regexp $lines {^\d+ [01x]$}
} -match glob -result {{0 x} {* 0} {6500 1}}

test char_saff-12.8 {yosys reads the model} -body {
    set path [file join $scratch yosys ag_ndetsaff.v]
    files::write_text $path [verilog::model ag_ndetsaff [list [latch_models]]]
    exec yosys -q -p "read_verilog $path" 2>@1
} -match glob -result {*}

# ------------------------------------------------------------------
# second pass at bends
# ------------------------------------------------------------------

# the first pass on slews 1 4 and loads 10 20, then the added slew 2 at
# every load and the first slews at the added load 15
set pieces {
    {{1 4} {10 20} {cell_rise {{11 12} {41 42}}}}
    {{2} {10 15 20} {cell_rise {{21 22 23}}}}
    {{1 4} {15} {cell_rise {{13} {43}}}}
}

test char_saff-13.1 {the parts of a bent arc fill the refined grid} -body {
    char::assemble {1 2 4} {10 15 20} $pieces
} -result {cell_rise {{11 13 12} {21 22 23} {41 43 42}}}

test char_saff-13.2 {a point that no part covers fails} -body {
    char::assemble {1 2 4} {10 15 20} [lrange $pieces 0 1]
} -returnCodes error -result {assemble: no cell_rise at slew 1, load 15}

test char_saff-13.3 {a second pass part has its own folder} -body {
    file tail [char::arc_folder run tt ag_ndetsaff [dict create pin PULS output Q index 0] loads]
} -result arc_PULS_Q_0_loads

# ------------------------------------------------------------------
# second runs against the built Liberty
# ------------------------------------------------------------------

# a deck of this file's own, run in its folder under build/run with the
# kit init
proc simulate {name deck} {
    global env root
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set folder [file join $root build run char_saff_test $name]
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

# pins of ag_ndetsaff in the built Liberty of a corner, by name
proc latch_pins {corner} {
    set path [file join $::root build lib [spice::library_name $corner].lib]
    foreach cell [liberty::groups [lindex [liberty::read_library $path] 3] cell] {
        if {[lindex $cell 2 0] eq "ag_ndetsaff"} {
            set body [lindex $cell 3]
        }
    }
    if {![info exists body]} {
        error "no ag_ndetsaff in $path"
    }
    set pins [dict create cell $body]
    foreach pin [liberty::groups $body pin] {
        dict set pins [lindex $pin 2 0] [lindex $pin 3]
    }
    return $pins
}

proc ports {} {
    if {![regexp -line {^\.subckt\s+ag_ndetsaff\s+(.*)$} [files::read_text $::netlist] -> ports]} {
        error "no .subckt ag_ndetsaff in $::netlist"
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

# The rising_edge tables of the tt Liberty at their middle entry. The
# latch opens with D low, closes, and takes D high 1.5 ns before PULS
# rises; PULS closes again, D falls and PULS rises 1.5 ns later.
proc enable_check {} {
    set pins [latch_pins $::tt]
    foreach group [liberty::groups [dict get $pins Q] timing] {
        if {[liberty::attribute [lindex $group 3] timing_type] ne "rising_edge"} {
            continue
        }
        foreach name {cell_rise cell_fall} {
            set table [liberty::table [lindex [liberty::groups [lindex $group 3] $name] 0]]
            set row [expr {[llength [dict get $table index_1]] / 2}]
            set column [expr {[llength [dict get $table index_2]] / 2}]
            set slew [lindex [dict get $table index_1] $row]
            set load [lindex [dict get $table index_2] $column]
            dict set stated $name [lindex [dict get $table values] $row $column]
        }
    }
    set vdd 1.2
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set first 2.2e-9
    set second 6.2e-9
    set deck [join [list \
        "* ag_ndetsaff PULS to Q at the middle of the tt tables" \
        {*}[models $::tt] \
        ".include $::netlist" \
        "vsupply VDD 0 $vdd" \
        "vground VSS 0 0" \
        "vpulse PULS 0 pwl(0 $vdd 2e-10 $vdd 2.2e-10 0 $first 0 [expr {$first + $ramp}] $vdd\
                          4e-9 $vdd 4.02e-9 0 $second 0 [expr {$second + $ramp}] $vdd)" \
        "vdata D 0 pwl(0 0 7e-10 0 7.2e-10 $vdd 4.7e-9 $vdd 4.72e-9 0)" \
        "x1 [ports] ag_ndetsaff" \
        "cload Q 0 [expr {$load * 1e-12}]" \
        ".control" \
        "set num_threads=1" \
        "tran 1p 8e-9 0 2p" \
        "meas tran rise trig v(PULS) val=0.6 td=2e-9 rise=1 targ v(Q) val=0.6 rise=1" \
        "meas tran fall trig v(PULS) val=0.6 td=6e-9 rise=1 targ v(Q) val=0.6 fall=1" \
        ".endc" \
        ".end"] \n]
    set log [files::read_text [file join [simulate enable $deck\n] check.log]]

    set result {}
    foreach {measure name} {rise cell_rise fall cell_fall} {
        if {![regexp -line "^$measure\\s+=\\s+(\\S+)" $log -> value]} {
            error "no $measure in the enable run"
        }
        dict set measured $name [expr {$value * 1e9}]
        lappend result $name [within [dict get $measured $name] [dict get $stated $name] 0.1]
    }

    # the fall is the slower at this point, so swapped tables show as
    # an order against the run's
    set order [expr {[dict get $stated cell_fall] > [dict get $stated cell_rise]}]
    set run [expr {[dict get $measured cell_fall] > [dict get $measured cell_rise]}]
    lappend result order [expr {$order == $run ? "as run" : "swapped"}]
    return $result
}

test char_saff-14.1 {PULS to Q at the middle of the tt tables agrees with a run} -body {
    enable_check
} -result {cell_rise {within 10 %} cell_fall {within 10 %} order {as run}}

# The storage levels of each state, set by .nodeset alone.
set stored {
    !D&!PULS&!Q {Q 0 QB 1 SB 1 RB 0}
    !D&!PULS&Q  {Q 1 QB 0 SB 1 RB 1}
    D&!PULS&!Q  {Q 0 QB 1 SB 1 RB 1}
    D&!PULS&Q   {Q 1 QB 0 SB 0 RB 1}
    !D&PULS&!Q  {Q 0 QB 1 SB 1 RB 0}
    D&PULS&Q    {Q 1 QB 0 SB 0 RB 1}
}

# Leakage of each state from the device currents of one .op: the
# channel current of every off device that holds more than half the
# supply across it, and the gate and bulk currents of every device.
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
    foreach {when levels} $::stored {
        set data [expr {[string index $when 0] ne "!"}]
        set enable [string match {*&PULS*} $when]
        set nodeset [lmap {node level} $levels {
            format v(%s)=%g [expr {$node in $ports ? $node : "x1.$node"}] [expr {$level * $vdd}]
        }]
        set lines [list "* ag_ndetsaff device currents in $when, [dict get $corner name]" \
                       {*}[models $corner] ".include $::netlist" "vsupply VDD 0 $vdd" "vground VSS 0 0" \
                       "vdata D 0 [expr {$data * $vdd}]" "vpulse PULS 0 [expr {$enable * $vdd}]" \
                       "x1 $ports ag_ndetsaff" ".nodeset [join $nodeset]" \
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
        set folder [simulate leakage_[dict get $corner name]_[string map {! not & _} $when] [join $lines \n]\n]
        set log [files::read_text [file join $folder check.log]]
        set values [dict create]
        # ngspice prints vector names in lower case
        foreach {- key value} [regexp -all -inline -line {^(\S+) = (\S+)\s*$} $log] {
            dict set values $key $value
        }

        # the state must be the one asked for
        foreach {node level} $levels {
            set key [string tolower node_$node]
            if {[dict exists $values $key] && abs([dict get $values $key] - $level * $vdd) > 0.1 * $vdd} {
                error "$node is at [dict get $values $key] V in $when at [dict get $corner name]"
            }
        }

        set current 0.0
        foreach device $devices {
            lassign $device name drain gate source model
            set keys [lmap key [list node_$drain node_$gate node_$source ids_$name ige_$name ibe_$name] {
                string tolower $key
            }]
            foreach key $keys {
                if {![dict exists $values $key]} {
                    error "no $key in the leakage run of $when"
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
        dict set estimates $when [expr {$current * $vdd * 1e12}]
    }

    set cell [dict get [latch_pins $corner] cell]
    set result {}
    foreach group [liberty::groups $cell leakage_power] {
        set when [liberty::attribute [lindex $group 3] when]
        lappend result $when [within [dict get $estimates $when] [liberty::attribute [lindex $group 3] value] 0.25]
    }
    set worst [tcl::mathfunc::max {*}[dict values $estimates]]
    lappend result worst [within $worst [liberty::attribute $cell cell_leakage_power] 0.25]
    return $result
}

set agreed [list !D&!PULS&!Q {within 25 %} !D&!PULS&Q {within 25 %} D&!PULS&!Q {within 25 %} D&!PULS&Q {within 25 %} \
                !D&PULS&!Q {within 25 %} D&PULS&Q {within 25 %} worst {within 25 %}]

test char_saff-14.2 {leakage at tt agrees with the device currents of its states} -body {
    leakage_check $tt
} -result $agreed

test char_saff-14.3 {leakage at ss agrees with the device currents of its states} -body {
    leakage_check $ss
} -result $agreed

# Four cells in one run, each starting with Q low (D low, PULS high,
# then closed) and D set high 1.5 ns before a PULS pulse at the middle
# slew into the largest load: 1.05 and 0.7 times min_pulse_width, D
# high and, on the cells started with Q high, D low. A pulse narrower
# than its ramps is a triangle, its 50 % width still the one asked.
proc width_check {corner} {
    set vdd [dict get $corner vdd]
    set pins [latch_pins $corner]
    set width [expr {[liberty::attribute [dict get $pins PULS] min_pulse_width_high] * 1e-9}]
    set load [expr {[liberty::attribute [dict get $pins Q] max_capacitance] * 1e-12}]
    set slews $cells::slews
    set ramp [expr {[lindex $slews [expr {[llength $slews] / 2}]] / 0.6 * 1e-9}]
    set start 2.2e-9

    set lines [list "* ag_ndetsaff pulses around min_pulse_width at [dict get $corner name]" \
                   {*}[models $corner] ".include $::netlist" "vsupply VDD 0 $vdd" "vground VSS 0 0"]
    set cases {}
    set index 0
    foreach data {1 0} {
        lassign [expr {$data ? [list 0 $vdd] : [list $vdd 0]}] old new
        foreach factor {1.05 0.7} {
            incr index
            set pulse [expr {$factor * $width}]
            if {$pulse >= $ramp} {
                set shape "[expr {$start + $ramp}] $vdd [expr {$start + $pulse}] $vdd [expr {$start + $pulse + $ramp}] 0"
            } else {
                set peak [expr {$vdd * (1 + $pulse / $ramp) / 2}]
                set shape "[expr {$start + ($ramp + $pulse) / 2}] $peak [expr {$start + $ramp + $pulse}] 0"
            }
            lappend lines "vpulse$index pulse$index 0 pwl(0 $vdd 2e-10 $vdd 2.2e-10 0 $start 0 $shape)"
            lappend lines "vdata$index data$index 0 pwl(0 $old 7e-10 $old 7.2e-10 $new)"
            set nets [dict create D data$index PULS pulse$index Q out$index]
            lappend lines "x$index [lmap port [ports] {expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}}] ag_ndetsaff"
            lappend lines "cload$index out$index 0 $load"
            lappend cases "D$data $factor" $data
        }
    }
    lappend lines ".control" "set num_threads=1" "tran 1p [expr {$start + $width + $ramp + 2e-9}] 0 2p"
    foreach index {1 2 3 4} {
        lappend lines "let end$index = v(out$index)\[length(time) - 1\]" "print end$index"
    }
    lappend lines ".endc" ".end"
    set log [files::read_text [file join [simulate widths_[dict get $corner name] [join $lines \n]\n] check.log]]

    set result {}
    set index 0
    foreach {name data} $cases {
        incr index
        if {![regexp -line "^end$index = (\\S+)" $log -> level]} {
            error "no end$index in the width run"
        }
        set captured [expr {abs($level - $data * $vdd) <= 0.1 * $vdd}]
        lappend result $name [expr {$captured ? "captures" : "keeps [expr {!$data}]"}]
    }
    return $result
}

set widths {{D1 1.05} captures {D1 0.7} {keeps 0} {D0 1.05} captures {D0 0.7} {keeps 1}}

test char_saff-14.4 {min_pulse_width at tt: Q captures just above it, not well below} -body {
    width_check $tt
} -result $widths

test char_saff-14.5 {min_pulse_width at ss: Q captures just above it, not well below} -body {
    width_check $ss
} -result $widths

file delete -force $scratch
cleanupTests
