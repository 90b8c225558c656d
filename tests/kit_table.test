# ------------------------------------------------------------------
# kit_table.test : README kit table from two Liberty files
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. doc kit_table.tcl]
set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases kit_table]
set script [file join $root doc kit_table.tcl]

set pdk_root /opt/pdk
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
}
set kit_lib    [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set agtile_lib [file join $root lib agtile_tt_1p20V_25C.lib]

close [file tempfile scratch agtile_kit_table]
file delete $scratch
file mkdir $scratch

set agtile [kit_table::library [file join $cases agtile.lib]]
set kit    [kit_table::library [file join $cases kit.lib]]

proc rows {pairs} {
    return [kit_table::rows $::agtile $::kit $pairs]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-12}]
}

# the script run as a command: exit status and its output
proc command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output details]} {
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex [dict get $details -errorcode] 2]
    }
    return [list $status $output]
}

proc scratch_copy {name} {
    set path [file join $::scratch $name]
    file copy -force [file join $::cases $name] $path
    return $path
}

proc read_utf8 {path} {
    set handle [open $path r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------

# ag_step at slew 0.05 ns lies between index_1 0.04 and 0.1, so
# t = (0.05 - 0.04) / (0.1 - 0.04) = 1/6. At 5 fF the load lies between
# index_2 0.002 and 0.01 pF, so u = (0.005 - 0.002) / 0.008 = 3/8. The
# corner weights (1-t)(1-u), (1-t)u, t(1-u), tu are 25/48, 15/48, 5/48, 3/48.
#   cell_rise = (25 * 0.020 + 15 * 0.036 + 5 * 0.032 + 3 * 0.064) / 48
#             = (0.5 + 0.54 + 0.16 + 0.192) / 48 = 1.392 / 48 = 0.029 ns
#   cell_fall = (25 * 0.016 + 15 * 0.030 + 5 * 0.028 + 3 * 0.048) / 48
#             = (0.4 + 0.45 + 0.14 + 0.144) / 48 = 1.134 / 48 = 0.023625 ns
test kit_table-1.1 {a point between grid entries at 5 fF matches the hand calculation} -body {
    set figures [kit_table::figures $agtile ag_step 5]
    list [near [dict get $figures cell_rise 5] [expr {1.392 / 48}]] \
         [near [dict get $figures cell_fall 5] [expr {1.134 / 48}]]
} -result {1 1}

# At 20 fF the load lies between index_2 0.01 and 0.05 pF, so
# u = (0.02 - 0.01) / 0.04 = 1/4 and the weights are 15/24, 5/24, 3/24, 1/24.
#   cell_rise = (15 * 0.036 + 5 * 0.100 + 3 * 0.064 + 1 * 0.150) / 24
#             = (0.54 + 0.5 + 0.192 + 0.15) / 24 = 1.382 / 24 = 0.0575833 ns
#   cell_fall = (15 * 0.030 + 5 * 0.080 + 3 * 0.048 + 1 * 0.120) / 24
#             = (0.45 + 0.4 + 0.144 + 0.12) / 24 = 1.114 / 24 = 0.0464167 ns
test kit_table-1.2 {a point between grid entries at 20 fF matches the hand calculation} -body {
    set figures [kit_table::figures $agtile ag_step 20]
    list [near [dict get $figures cell_rise 20] [expr {1.382 / 24}]] \
         [near [dict get $figures cell_fall 20] [expr {1.114 / 24}]]
} -result {1 1}

# kit_step at slew 0.05 ns lies between index_1 0.02 and 0.06, so t = 3/4.
# At 5 fF, between index_2 0.001 and 0.01, u = 0.004 / 0.009 = 4/9, and the
# weights are 5/36, 4/36, 15/36, 12/36.
#   cell_rise = (5 * 0.012 + 4 * 0.030 + 15 * 0.020 + 12 * 0.040) / 36 = 0.96 / 36  = 0.0266667 ns
#   cell_fall = (5 * 0.010 + 4 * 0.026 + 15 * 0.018 + 12 * 0.034) / 36 = 0.832 / 36 = 0.0231111 ns
# At 20 fF, between index_2 0.01 and 0.03, u = 1/2, and the weights are 1/8, 1/8, 3/8, 3/8.
#   cell_rise = (0.030 + 0.060) / 8 + 3 * (0.040 + 0.074) / 8 = 0.01125 + 0.04275 = 0.054 ns
#   cell_fall = (0.026 + 0.050) / 8 + 3 * (0.034 + 0.066) / 8 = 0.0095 + 0.0375   = 0.047 ns
test kit_table-1.3 {the rows give both sides in ps, fF, pW and um2} -body {
    rows {{ag_step kit_step {5 20}}}
} -result {{ag_step kit_step 5 29.0 26.7 23.6 23.1 2.50 3.12 90.5 120.7 4.838 5.443} {ag_step kit_step 20 57.6 54.0 46.4 47.0 2.50 3.12 90.5 120.7 4.838 5.443}}

# At 50 fF, the last index_2 entry, u = 1 and cell_rise = 5/6 * 0.100 + 1/6 * 0.150 = 0.108333 ns.
test kit_table-1.4 {a load on the last index_2 entry is inside the table} -body {
    set figures [kit_table::figures $agtile ag_step 50]
    near [dict get $figures cell_rise 50] [expr {0.65 / 6}]
} -result 1

test kit_table-1.5 {a slew just below the first index_1 entry fails} -body {
    rows {{ag_late_slew kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_late_slew cell_rise: slew (ns) 0.05 is outside the table's 0.0501 to 0.1}

test kit_table-1.6 {a load just above the last index_2 entry fails} -body {
    rows {{ag_step kit_step {50.001}}}
} -returnCodes error -result {agtile.lib: ag_step cell_rise: load (pF) 0.050001 is outside the table's 0.002 to 0.05}

test kit_table-1.7 {a template with load on variable_1 fails} -body {
    rows {{ag_step kit_swapped {5}}}
} -returnCodes error -result {kit.lib: kit_swapped cell_rise: template SWAPPED_2x2 has variable_1 total_output_net_capacitance, not input_net_transition}

# ------------------------------------------------------------------
# missing cells, pins, arcs, tables, attributes and files
# ------------------------------------------------------------------

test kit_table-2.1 {a missing agtile cell fails} -body {
    rows {{ag_step kit_step {5}} {ag_absent kit_step {5}}}
} -returnCodes error -result {agtile.lib: no cell ag_absent}

test kit_table-2.2 {a missing kit cell fails} -body {
    rows {{ag_step kit_absent {5}}}
} -returnCodes error -result {kit.lib: no cell kit_absent}

test kit_table-2.3 {a missing kit cell of a summed pair fails} -body {
    rows {{ag_tie {kit_high kit_absent} {}}}
} -returnCodes error -result {kit.lib: no cell kit_absent}

test kit_table-2.4 {an output without a timing arc fails} -body {
    rows {{ag_no_arc kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_no_arc: no timing arc from A to Y}

test kit_table-2.5 {an arc without cell_fall fails} -body {
    rows {{ag_no_fall kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_no_fall cell_fall: 0 cell_fall tables, not one}

test kit_table-2.6 {a cell without an input pin fails} -body {
    rows {{ag_no_input kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_no_input: 0 input pins, not one}

test kit_table-2.7 {an input pin without capacitance fails} -body {
    rows {{ag_no_capacitance kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_no_capacitance pin A: no capacitance}

test kit_table-2.8 {a cell with neither states nor cell_leakage_power fails} -body {
    rows {{ag_no_leakage {kit_high kit_low} {}}}
} -returnCodes error -result {agtile.lib: ag_no_leakage: no cell_leakage_power}

test kit_table-2.9 {a missing Liberty file fails} -body {
    kit_table::library [file join $cases absent.lib]
} -returnCodes error -match glob -result {liberty: cannot read */cases/kit_table/absent.lib}

test kit_table-2.10 {a pair with loads and two kit cells fails} -body {
    rows {{ag_step {kit_step kit_high} {5}}}
} -returnCodes error -result {pair ag_step: delays need one kit cell, not 2}

# ------------------------------------------------------------------
# garbled tables
# ------------------------------------------------------------------

test kit_table-3.1 {a row one value short fails} -body {
    rows {{ag_short_row kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_short_row cell_rise: table cell_rise: a row of 2 values for 3 index_2 entries}

test kit_table-3.2 {a value that is not a number fails} -body {
    rows {{ag_not_number kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_not_number cell_fall: liberty: '0.03x' is not a number}

test kit_table-3.3 {an infinite value fails} -body {
    rows {{ag_infinite kit_step {5}}}
} -returnCodes error -result {agtile.lib: ag_infinite cell_rise: liberty: 'inf' is not a number}

# ------------------------------------------------------------------
# units
# ------------------------------------------------------------------

test kit_table-4.1 {time in ps fails} -body {
    kit_table::library [file join $cases time_ps.lib]
} -returnCodes error -result {time_ps.lib: time_unit is 1ps, not 1ns}

test kit_table-4.2 {load in fF fails} -body {
    kit_table::library [file join $cases load_ff.lib]
} -returnCodes error -result {load_ff.lib: capacitive_load_unit is (1,ff), not (1,pf)}

test kit_table-4.3 {leakage in nW fails} -body {
    kit_table::library [file join $cases leakage_nw.lib]
} -returnCodes error -result {leakage_nw.lib: leakage_power_unit is 1nW, not 1pW}

test kit_table-4.4 {a library that states no time unit fails} -body {
    kit_table::library [file join $cases no_time_unit.lib]
} -returnCodes error -result {no_time_unit.lib: no time_unit}

test kit_table-4.5 {a kit library in ps fails as well} -body {
    kit_table::block [file join $cases agtile.lib] [file join $cases time_ps.lib] {{ag_step ag_step {5}}}
} -returnCodes error -result {time_ps.lib: time_unit is 1ps, not 1ns}

# ------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------

test kit_table-5.1 {the worst state is taken when it comes last} -body {
    dict get [kit_table::figures $agtile ag_step {}] leakage
} -result 90.5

test kit_table-5.2 {the worst state is taken when it comes first} -body {
    dict get [kit_table::figures $kit kit_step {}] leakage
} -result 120.7

# kit_high and kit_low: 3.5 + 3.5 = 7.000 um2 and 5.2 + 4.6 = 9.8 pW
test kit_table-5.3 {a cell without states gives cell_leakage_power, and two kit cells are summed} -body {
    rows {{ag_tie {kit_high kit_low} {}}}
} -result {{ag_tie {kit_high + kit_low} - - - - - - - 12.5 9.8 6.720 7.000}}

# ------------------------------------------------------------------
# text and command line
# ------------------------------------------------------------------

test kit_table-6.1 {the block names both files, then the table, then the note} -body {
    set lines [split [kit_table::block [file join $cases agtile.lib] [file join $cases kit.lib] \
        {{ag_step kit_step {5 20}} {ag_tie {kit_high kit_low} {}}}] \n]
    list [lindex $lines 0] [lindex $lines 1] [string range [lindex $lines 2] 0 12] \
        [string range [lindex $lines 3] 0 15] [lindex $lines 4] [lindex $lines 6] \
        [lindex $lines 7] [string range [lindex $lines 8] 0 25] [lindex $lines end] [llength $lines]
} -result [list \
    {Written by doc/kit_table.tcl from agtile.lib and kit.lib.} {} {| cell    | k} {|---------|-----} \
    "| ag_step | kit_step           |         5 |      29.0 |          26.7 |      23.6 |          23.1 |                   2.50 |                       3.12 |         90.5 |            120.7 |      4.838 |          5.443 |" \
    "| ag_tie  | kit_high + kit_low |         - |         - |             - |         - |             - |                      - |                          - |         12.5 |              9.8 |      6.720 |          7.000 |" \
    {} {Delays are cell_rise and c} {} 10]

test kit_table-6.2 {every row has as many columns as the heading} -body {
    set lines [split [kit_table::block [file join $cases agtile.lib] [file join $cases kit.lib] \
        {{ag_step kit_step {5 20}} {ag_tie {kit_high kit_low} {}}}] \n]
    lsort -unique [lmap line [lrange $lines 2 6] {llength [split $line |]}]
} -result 15

test kit_table-6.3 {-cells naming a cell without a pair fails} -body {
    kit_table::select $kit_table::pairs {ag_inv_1 ag_nand2_1}
} -returnCodes error -result {ag_nand2_1 has no kit pair (the pairs are ag_inv_1, ag_inv_2, ag_inv_4, ag_buf_4, ag_clkbuf_4, ag_clkbuf_16, ag_tiehl)}

test kit_table-6.4 {-cells keeps the order of the pair list} -body {
    lmap pair [kit_table::select $kit_table::pairs {ag_tiehl ag_clkbuf_4 ag_inv_1}] {lindex $pair 0}
} -result {ag_inv_1 ag_clkbuf_4 ag_tiehl}

test kit_table-6.5 {without -cells every pair is needed} -body {
    command -agtile [file join $cases agtile.lib] -kit [file join $cases kit.lib]
} -result {1 {kit_table: agtile.lib: no cell ag_inv_1}}

test kit_table-6.6 {an unknown option fails} -body {
    command -corner tt
} -result {1 {kit_table: unknown option -corner}}

# ------------------------------------------------------------------
# README
# ------------------------------------------------------------------

set readme_before [join {
    {# agtile}
    {}
    {## 4. Characterisation}
    {}
    "Areas are in um\u00b2 and leakages in pW.  "
    {}
    {<!-- kit table: begin, written by doc/kit_table.tcl -->}
} \n]
set readme_after [join {
    {<!-- kit table: end -->}
    {}
    {## 5. Device leakage}
    {}
    {The last line.}
    {}
} \n]

test kit_table-7.1 {the block replaces the text between the markers and nothing else} -body {
    set path [scratch_copy readme_one_pair.md]
    kit_table::replace_file $path "Table line\n"
    expr {[read_utf8 $path] eq "$readme_before\n\nTable line\n\n$readme_after"}
} -result 1

test kit_table-7.2 {a second replacement leaves the file as the first did} -body {
    set path [scratch_copy readme_one_pair.md]
    set block [kit_table::block [file join $cases agtile.lib] [file join $cases kit.lib] {{ag_step kit_step {5 20}}}]
    kit_table::replace_file $path $block
    set first [read_utf8 $path]
    kit_table::replace_file $path $block
    list [expr {[read_utf8 $path] eq $first}] \
         [string match "$readme_before\n\nWritten by doc/kit_table.tcl*\n\n$readme_after" $first]
} -result {1 1}

test kit_table-7.3 {a README without markers fails and is left as it was} -body {
    set path [scratch_copy readme_no_pair.md]
    list [catch {kit_table::replace_file $path "Table line\n"} message] $message \
        [expr {[read_utf8 $path] eq [read_utf8 [file join $cases readme_no_pair.md]]}]
} -match glob -result {1 {*/readme_no_pair.md: 0 begin and 0 end markers of the kit table, not one pair} 1}

test kit_table-7.4 {a README with two marker pairs fails} -body {
    set path [scratch_copy readme_two_pairs.md]
    kit_table::replace_file $path "Table line\n"
} -returnCodes error -match glob -result {*/readme_two_pairs.md: 2 begin and 2 end markers of the kit table, not one pair}

test kit_table-7.5 {an end marker before the begin marker fails} -body {
    set path [scratch_copy readme_reversed.md]
    kit_table::replace_file $path "Table line\n"
} -returnCodes error -match glob -result {*/readme_reversed.md: the end marker of the kit table comes before its begin marker}

test kit_table-7.6 {a begin marker without an end marker fails} -body {
    set path [scratch_copy readme_no_end.md]
    kit_table::replace_file $path "Table line\n"
} -returnCodes error -match glob -result {*/readme_no_end.md: 1 begin and 0 end markers of the kit table, not one pair}

test kit_table-7.7 {a missing README fails} -body {
    kit_table::replace_file [file join $scratch absent.md] "Table line\n"
} -returnCodes error -match glob -result {kit_table: cannot read */absent.md}

test kit_table-7.8 {-readme writes the table of the named cells into the README} -body {
    set path [scratch_copy readme_one_pair.md]
    set result [command -cells ag_inv_1 -readme $path]
    set lines [split [read_utf8 $path] \n]
    list $result [lindex $lines 8] [lsearch -all -inline -glob $lines "| ag_inv_1 *"] \
        [expr {[join [lrange $lines end-5 end] \n] eq $readme_after}]
} -match glob -result {{0 {}} {Written by doc/kit_table.tcl from agtile_tt_1p20V_25C.lib and sg13g2_stdcell_typ_1p20V_25C.lib.} {{| ag_inv_1 | sg13g2_inv_1 |         5 |*} {| ag_inv_1 | sg13g2_inv_1 |        20 |*}} 1}

# ------------------------------------------------------------------
# the committed agtile library beside the kit
# ------------------------------------------------------------------

# sg13g2_inv_1 cell_rise and cell_fall, as the kit's typ Liberty gives them:
#                     load 0.001 pF   load 0.0234 pF
#   rise, slew 0.0186    0.0205647      0.0848969
#   rise, slew 0.0966    0.0398334      0.127379
#   fall, slew 0.0186    0.0198838      0.0721482
#   fall, slew 0.0966    0.0396842      0.11785
# t = (0.05 - 0.0186) / (0.0966 - 0.0186) = 0.0314 / 0.078 = 0.402564
# u = (0.005 - 0.001) / (0.0234 - 0.001)  = 0.004 / 0.0224  = 0.178571
# weights (1-t)(1-u) = 0.490751, (1-t)u = 0.106685, t(1-u) = 0.330678, tu = 0.071886
#   rise = 0.490751 * 0.0205647 + 0.106685 * 0.0848969 + 0.330678 * 0.0398334 + 0.071886 * 0.127379
#        = 0.010092 + 0.009057 + 0.013172 + 0.009157 = 0.041478 ns = 41.5 ps
#   fall = 0.490751 * 0.0198838 + 0.106685 * 0.0721482 + 0.330678 * 0.0396842 + 0.071886 * 0.11785
#        = 0.009758 + 0.007697 + 0.013123 + 0.008472 = 0.039050 ns = 39.0 ps
test kit_table-8.1 {ag_inv_1 beside sg13g2_inv_1 at 5 fF gives the kit's hand interpolation} -body {
    set t [expr {0.0314 / 0.078}]
    set u [expr {0.004 / 0.0224}]
    set rise [expr {(1 - $t) * (1 - $u) * 0.0205647 + (1 - $t) * $u * 0.0848969
                    + $t * (1 - $u) * 0.0398334 + $t * $u * 0.127379}]
    set fall [expr {(1 - $t) * (1 - $u) * 0.0198838 + (1 - $t) * $u * 0.0721482
                    + $t * (1 - $u) * 0.0396842 + $t * $u * 0.11785}]
    set kit_figures [kit_table::figures [kit_table::library $kit_lib] sg13g2_inv_1 5]
    set row [lindex [kit_table::rows [kit_table::library $agtile_lib] [kit_table::library $kit_lib] \
        {{ag_inv_1 sg13g2_inv_1 {5}}}] 0]
    list [near [dict get $kit_figures cell_rise 5] $rise] [near [dict get $kit_figures cell_fall 5] $fall] \
        [lrange $row 0 2] [lindex $row 4] [lindex $row 6] [format %.1f [expr {$rise * 1000}]] \
        [format %.1f [expr {$fall * 1000}]] [lindex $row 8] [lindex $row 10] [lindex $row 12]
} -result {1 1 {ag_inv_1 sg13g2_inv_1 5} 41.5 39.0 41.5 39.0 2.87 82.5 5.443}

test kit_table-8.2 {the README's table is the one that the committed tt Liberty gives} -body {
    set text [read_utf8 [file join $root README.md]]
    set block [kit_table::block $agtile_lib $kit_lib $kit_table::pairs]
    expr {[kit_table::replace $text $block] eq $text}
} -result 1

file delete -force $scratch
cleanupTests
