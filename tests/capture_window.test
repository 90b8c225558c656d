# ------------------------------------------------------------------
# capture_window.test : flop windows against CLK from Liberty
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. doc capture_window.tcl]
set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases capture_window]

set group_path [file join $cases group.lib]
set kit_path   [file join $cases kit.lib]
set wire       [window::wire_capacitance [file join $cases wire.sp]]

close [file tempfile scratch agtile_capture_window]
file delete $scratch
file mkdir $scratch

proc ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# the group library with its text changed, written to the scratch folder
proc changed {name from to} {
    set text [files::read_text $::group_path group]
    set count [regsub -all -- $from $text $to text]
    if {$count == 0} {
        error "changed: '$from' is not in group.lib"
    }
    set path [file join $::scratch $name.lib]
    files::write_text $path $text
    return $path
}

proc group_figures {path} {
    return [window::flop [liberty::read_library $path] ag_ndetsaff $path $::wire]
}

# ------------------------------------------------------------------
# hand calculation
# ------------------------------------------------------------------

# The wire holds 2 + 3 + 5 fF and four PULS pins 5 fF each, so the
# group load is 30 fF, halfway along the ag_dpg load index, and the
# 50 ps CLK slew is halfway along its slew index. PULS then falls
# 0.46 ns after a rising and 0.36 ns after a falling CLK edge, with
# slews of 0.08 and 0.06 ns. At those PULS slews and a 50 ps D slew
# the setup of D rising is 0.595 and 0.57 ns and of D falling 0.5725
# and 0.565 ns, the hold of D rising 0.13 and 0.12 ns and of D
# falling 0.12 ns. Against CLK: setups 0.135 and 0.21 ns, holds 0.59
# and 0.48 ns, so the window is 0.21 + 0.59 = 0.80 ns.

test capture_window-1.1 {wire capacitance is the sum of its C lines} -body {
    ps [expr {$wire * 1e3}]
} -result 10.0

test capture_window-1.2 {group load, PULS fall delay and slew of each CLK edge} -body {
    set flop [group_figures $group_path]
    list [format %.1f [expr {[dict get $flop load] * 1e15}]] \
        [ps [dict get $flop rise delay]] [ps [dict get $flop rise slew]] \
        [ps [dict get $flop fall delay]] [ps [dict get $flop fall slew]]
} -result {30.0 460.0 80.0 360.0 60.0}

test capture_window-1.3 {setup and hold against each CLK edge and the window} -body {
    set flop [group_figures $group_path]
    list [ps [dict get $flop rise setup]] [ps [dict get $flop rise hold]] \
        [ps [dict get $flop fall setup]] [ps [dict get $flop fall hold]] \
        [ps [dict get $flop setup]] [ps [dict get $flop hold]] [ps [dict get $flop window]]
} -result {135.0 590.0 210.0 480.0 210.0 590.0 800.0}

# Kit flop at a D and CLK slew of 50 ps, the middle of both indexes:
# setup 0.115 (rise) and 0.12 ns (fall), hold -0.02 and -0.05 ns.
test capture_window-1.4 {kit flop window on the rising CLK edge} -body {
    set kit [window::kit_flop [liberty::read_library $kit_path] sg13g2_dfrbp_1 $kit_path]
    list [ps [dict get $kit setup]] [ps [dict get $kit hold]] [ps [dict get $kit window]]
} -result {120.0 -20.0 100.0}

# With D at 10 ps the kit tables, indexed D first, give setups of 0.08
# and 0.10 ns. Read the other way round they would give 0.15 ns.
test capture_window-1.5 {kit tables indexed D first are read in that order} -body {
    set saved $window::d_slew
    set window::d_slew 10e-12
    set kit [window::kit_flop [liberty::read_library $kit_path] sg13g2_dfrbp_1 $kit_path]
    set window::d_slew $saved
    ps [dict get $kit setup]
} -result 100.0

# past the last D slew entry of 0.09 ns: at 0.13 ns and a PULS slew of
# 0.02 ns the setup of D rising is 0.50 + 1.5 x 0.04 = 0.56 ns
test capture_window-1.6 {a D slew past the table is extended linearly} -body {
    set saved $window::d_slew
    set window::d_slew 130e-12
    set library [liberty::read_library $group_path]
    set timing [window::timing $library ag_ndetsaff D setup_falling PULS $group_path]
    set table [window::table $library $timing rise_constraint \
                   {related_pin_transition constrained_pin_transition} $group_path]
    set window::d_slew $saved
    ps [capture::interpolate $table 20e-12 130e-12]
} -result 560.0

# ------------------------------------------------------------------
# larger of two
# ------------------------------------------------------------------

test capture_window-2.1 {setup takes the larger of D rising and falling, either order} -body {
    set swapped [changed swapped {(rise|fall)_constraint} {\1_swap}]
    set text [files::read_text $swapped swapped]
    set text [string map {rise_swap fall_constraint fall_swap rise_constraint} $text]
    files::write_text $swapped $text
    set flop [group_figures $swapped]
    list [ps [dict get $flop rise setup]] [ps [dict get $flop fall setup]] [ps [dict get $flop rise hold]]
} -result {135.0 210.0 590.0}

test capture_window-2.2 {the larger setup may come from either CLK edge} -body {
    # the falling edge's PULS made as late as the rising edge's
    set path [changed late_fall {"0.30, 0.38", "0.34, 0.42"} {"0.50, 0.58", "0.54, 0.62"}]
    set flop [group_figures $path]
    list [ps [dict get $flop fall setup]] [ps [dict get $flop setup]] [ps [dict get $flop hold]] \
        [ps [dict get $flop window]]
} -result {10.0 135.0 680.0 815.0}

# ------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------

test capture_window-3.1 {a library without the flop fails} -body {
    group_figures [changed no_flop {cell \(ag_ndetsaff\)} {cell (ag_other)}]
} -returnCodes error -match glob -result {liberty: no cell ag_ndetsaff in */no_flop.lib}

test capture_window-3.2 {a library without ag_dpg fails} -body {
    group_figures [changed no_dpg {cell \(ag_dpg\)} {cell (ag_other)}]
} -returnCodes error -match glob -result {liberty: no cell ag_dpg in */no_dpg.lib}

test capture_window-3.3 {a missing hold table fails} -body {
    group_figures [changed no_hold {hold_falling} {hold_rising}]
} -returnCodes error -match glob -result {liberty: 0 hold_falling groups of ag_ndetsaff D against PULS, */no_hold.lib}

test capture_window-3.4 {a missing fall_transition fails} -body {
    group_figures [changed no_slew {fall_transition} {rise_transition}]
} -returnCodes error -match glob -result {liberty: 0 fall_transition tables where one is wanted, */no_slew.lib}

test capture_window-3.5 {a garbled PULS capacitance fails} -body {
    group_figures [changed garbled {capacitance : 0.005;} {capacitance : 0.0o5;}]
} -returnCodes error -match glob -result {liberty: capacitance '0.0o5' of ag_ndetsaff PULS is not a number, */garbled.lib}

test capture_window-3.6 {a template of other variables fails} -body {
    group_figures [changed other_template {variable_2 : constrained_pin_transition;} \
                       {variable_2 : total_output_net_capacitance;}]
} -returnCodes error -match glob -result {liberty: rise_constraint has variables 'related_pin_transition total_output_net_capacitance', not *}

test capture_window-3.7 {a wire without capacitors fails} -body {
    window::wire_capacitance [file join $cases no_caps.sp]
} -returnCodes error -match glob -result {*/no_caps.sp: no C line on the PULS wire}

test capture_window-3.8 {a wire capacitor not in fF fails} -body {
    window::wire_capacitance [file join $cases picofarad.sp]
} -returnCodes error -match glob -result {*/picofarad.sp: wire capacitance '2p' is not a value in fF}

test capture_window-3.9 {a missing library fails} -body {
    group_figures [file join $cases missing.lib]
} -returnCodes error -match glob -result {*missing.lib*}

# ------------------------------------------------------------------
# README
# ------------------------------------------------------------------

test capture_window-4.1 {the README's table is the one that lib/ and the kit Liberty give} -body {
    set pdk_root /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk_root $env(PDK_ROOT)
    }
    set kit [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set corners [list \
        [list tt [file join $root lib agtile_tt_1p20V_25C.lib] [file join $kit sg13g2_stdcell_typ_1p20V_25C.lib]] \
        [list ss [file join $root lib agtile_ss_1p08V_125C.lib] [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib]]]
    set block [window::block ag_ndetsaff sg13g2_dfrbp_1 $corners]
    set text [files::read_text [file join $root README.md] readme utf-8]
    set markers [list $window::begin_marker $window::end_marker "the capture window"]
    expr {[kit_table::replace $text $block $markers] eq $text}
} -result 1

file delete -force $scratch
cleanupTests
