# ------------------------------------------------------------------
# array_plan.test : tap junctions of the tap array's row plan
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set layout [file join $root layout]
source [file join $root tech array_plan.tcl]

# the committed plan, and copies of it with one row changed
source [file join $layout arrays ag_tap_array.rows.tcl]
set plan $rows

proc with_row {index cells} {
    set changed $::plan
    lset changed $index 2 $cells
    return $changed
}

set row0 [lindex $plan 0 2]
set row1 [lindex $plan 1 2]
set row2 [lindex $plan 2 2]

# ------------------------------------------------------------------
# committed plan
# ------------------------------------------------------------------

test array_plan-1.1 {committed plan holds every offset} -body {
    array_plan::check $plan $layout
} -result {-2 -1 0 1 1 2}

test array_plan-1.2 {tap sites of the committed rows} -body {
    array_plan::taps $plan $layout
} -result {{111 {3 19 54 80 88 101}} {111 {3 20 56 78 89 100}} {111 {0 13 15 53 82 109}}}

test array_plan-1.3 {leaf widths from their outlines} -body {
    lmap cell {ag_tap ag_inv_1 ag_clkbuf_4 ag_dpg ag_ndetsaff} {
        array_plan::leaf_sites $layout $cell
    }
} -result {2 3 8 24 33}

# ------------------------------------------------------------------
# a missing junction fails
# ------------------------------------------------------------------

test array_plan-2.1 {offset of +2 sites missing fails} -body {
    # the tap at site 56 of row 1 moves to site 53
    array_plan::check [with_row 1 [lreplace $row1 11 13 ag_tap ag_inv_1 ag_fill]] $layout
} -returnCodes error -result {no tap over tap at an offset of 2 sites across the VDD joint}

test array_plan-2.1a {offset of -2 sites missing fails} -body {
    # the tap at site 78 of row 1 moves to site 75
    array_plan::check [with_row 1 [lreplace $row1 18 19 ag_tap ag_inv_1]] $layout
} -returnCodes error -result {no tap over tap at an offset of -2 sites across the VDD joint}

test array_plan-2.1b {offset of 0 missing fails} -body {
    # the tap at site 3 of row 1 moves to site 0
    array_plan::check [with_row 1 [lreplace $row1 0 1 ag_tap ag_inv_1]] $layout
} -returnCodes error -result {no tap over tap at an offset of 0 sites across the VDD joint}

test array_plan-2.1c {offset of -1 site missing fails} -body {
    # the tap at site 100 of row 1 moves to site 97
    array_plan::check [with_row 1 [lreplace $row1 26 27 ag_tap ag_inv_1]] $layout
} -returnCodes error -result {no tap over tap at an offset of -1 sites across the VDD joint}

test array_plan-2.1d {offset of +1 site missing at both places fails} -body {
    # the taps at sites 20 and 89 of row 1 move to 17 and 86
    set cells [lreplace $row1 6 7 ag_tap ag_inv_1]
    array_plan::check [with_row 1 [lreplace $cells 22 23 ag_tap ag_inv_1]] $layout
} -returnCodes error -result {no tap over tap at an offset of 1 sites across the VDD joint}

test array_plan-2.1e {one +1 offset left still passes} -body {
    array_plan::check [with_row 1 [lreplace $row1 6 7 ag_tap ag_inv_1]] $layout
} -result {-2 -2 -1 0 1 2}

test array_plan-2.1f {row 2 without two taps side by side fails} -body {
    array_plan::check [with_row 2 [lreplace $row2 3 5 ag_tap ag_inv_1 ag_tap]] $layout
} -returnCodes error -result {row 2 has no two taps side by side}

test array_plan-2.1g {row 2 starting with a row cell fails} -body {
    array_plan::check [with_row 2 [lreplace $row2 0 1 ag_inv_1 ag_tap]] $layout
} -returnCodes error -result {row 2 does not start and end with a tap}

test array_plan-2.1h {row 2 without a tap between row cells fails} -body {
    # ag_ndetsaff to the second inverter after ag_dpg, 64 sites, without taps
    set cells [lreplace $row2 6 10 ag_dpg ag_dpg ag_inv_1 ag_inv_1 ag_inv_1 ag_inv_1 ag_inv_1 ag_fill]
    array_plan::check [with_row 2 $cells] $layout
} -returnCodes error -result {row 2 has no tap between row cells}

test array_plan-2.2 {rows of unequal length fail} -body {
    array_plan::check [with_row 2 [linsert $row2 1 ag_inv_1]] $layout
} -returnCodes error -result {rows are 111 111 114 sites long, not equal}

test array_plan-2.3 {row 2 without a tap at its end fails} -body {
    array_plan::check [with_row 2 [lreplace $row2 end end]] $layout
} -returnCodes error -result {rows are 111 111 109 sites long, not equal}

test array_plan-2.4 {unknown leaf cell fails} -body {
    array_plan::check [with_row 0 [lreplace $row0 0 0 ag_nocell]] $layout
} -returnCodes error -match glob -result {*/ag_nocell.mag: no such file}

test array_plan-2.5 {row without orientation fails} -body {
    array_plan::taps {{0 {ag_inv_1 ag_tap}}} $layout
} -returnCodes error -result {row '0 {ag_inv_1 ag_tap}' is not {index orientation cells}}

test array_plan-2.6 {unknown orientation fails} -body {
    array_plan::taps {{0 upside {ag_inv_1 ag_tap}}} $layout
} -returnCodes error -result {row 0 is 'upside', not normal or flipped}

test array_plan-2.7 {two rows fail} -body {
    array_plan::check [lrange $plan 0 1] $layout
} -returnCodes error -result {the plan has 2 rows, not 3}

test array_plan-2.8 {row 1 not flipped fails} -body {
    set changed $plan
    lset changed 1 1 normal
    array_plan::check $changed $layout
} -returnCodes error -result {rows are normal normal normal, not normal flipped normal}

cleanupTests
