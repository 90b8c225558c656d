# ------------------------------------------------------------------
# template.test : pSD band and outline check of leaf cells
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set layout [file join $here .. layout]
source [file join $here .. tech check_template.tcl]

# ------------------------------------------------------------------
# cells that pass
# ------------------------------------------------------------------

test template-1.1 {every committed leaf cell passes} -body {
    set paths [lsort [glob -directory $layout *.mag]]
    list [llength $paths] [check_template::run $paths]
} -match glob -result {[1-9]* 0} -output {*ag_tap: band * around the hole {46 386 146 610}*} -errorOutput {}

test template-1.2 {band at the template position passes} -body {
    check_template::cell [file join $cases band_correct.mag]
} -result {band_correct: band {-16 324 304 672} for a width of 1.44 um, no signal pin}

test template-1.3 {band in 0.01 um units without magscale passes} -body {
    check_template::cell [file join $cases no_magscale_band_in_10nm_units.mag]
} -result {no_magscale_band_in_10nm_units: band {-16 324 304 672} for a width of 1.44 um, no signal pin}

# ------------------------------------------------------------------
# pSD band errors
# ------------------------------------------------------------------

test template-2.1 {band shifted by one internal unit fails} -body {
    check_template::cell [file join $cases band_shifted_one_unit.mag]
} -returnCodes error -match glob \
  -result {*/band_shifted_one_unit.mag: pSD band is {-15 324 305 672}, the template's is {-16 324 304 672}*}

test template-2.2 {missing MASKHINTS_PSD line fails} -body {
    check_template::cell [file join $cases band_missing.mag]
} -returnCodes error -match glob -result {*/band_missing.mag: no MASKHINTS_PSD line*}

test template-2.3 {hint with three values fails} -body {
    check_template::cell [file join $cases band_three_values.mag]
} -returnCodes error -match glob -result {*/band_three_values.mag: MASKHINTS_PSD has 3 values, not 4 for each rectangle*}

test template-2.4 {hint with no value fails} -body {
    check_template::cell [file join $cases band_no_value.mag]
} -returnCodes error -match glob -result {*/band_no_value.mag: MASKHINTS_PSD has no value*}

test template-2.5 {non-integer hint value fails} -body {
    check_template::cell [file join $cases band_not_integer.mag]
} -returnCodes error -match glob -result {*/band_not_integer.mag: MASKHINTS_PSD value '304.5' is not an integer*}

test template-2.6 {tap cell with the row band and no hole fails} -body {
    check_template::cell [file join $cases tap_band_without_hole ag_tap.mag]
} -returnCodes error -match glob -result {*/tap_band_without_hole/ag_tap.mag: pSD band is {-16 324 208 672}, ag_tap's is {-16 324 208 386 -16 610 208 672 -16 386 46 610 146 386 208 610}*}

test template-2.7 {row band split in two rectangles fails} -body {
    check_template::cell [file join $cases band_two_rectangles.mag]
} -returnCodes error -match glob -result {*/band_two_rectangles.mag: pSD band is {-16 324 150 672 150 324 304 672}, the template's is {-16 324 304 672}*}

# ------------------------------------------------------------------
# band of ag_tap
# ------------------------------------------------------------------

test template-7.1 {tap band in another order of rectangles passes} -body {
    check_template::cell [file join $cases tap_band_reordered ag_tap.mag]
} -result {ag_tap: band {-16 324 208 386 -16 610 208 672 -16 386 46 610 146 386 208 610} around the hole {46 386 146 610} for a width of 0.96 um}

test template-7.2 {tap hole one unit to the right fails} -body {
    check_template::cell [file join $cases tap_hole_one_unit ag_tap.mag]
} -returnCodes error -match glob -result {*/tap_hole_one_unit/ag_tap.mag: pSD band is {-16 324 208 386 -16 610 208 672 -16 386 47 610 147 386 208 610}, ag_tap's is*}

test template-7.3 {tap with no band fails} -body {
    check_template::cell [file join $cases tap_no_band ag_tap.mag]
} -returnCodes error -match glob -result {*/tap_no_band/ag_tap.mag: no MASKHINTS_PSD line*}

test template-7.4 {template hole keeps every rule} -body {
    check_template::tap_hole_rules $template::tap_hole 0.96
} -result {}

test template-7.5 {template hole leaves 0.31 um of band on every side and 0.56 um2 of hole} -body {
    lassign $template::tap_hole x1 y1 x2 y2
    list [format %.2f [expr {3.36 - $y2}]] [format %.2f [expr {$y1 - 1.62}]] \
         [format %.2f [expr {$x1 + 0.08}]] [format %.2f [expr {0.96 + 0.08 - $x2}]] \
         [format %.2f [expr {($x2 - $x1) * ($y2 - $y1)}]]
} -result {0.31 0.31 0.31 0.31 0.56}

test template-7.6 {hole one unit too high leaves band under pSD.a above} -body {
    check_template::tap_hole_rules {0.23 1.93 0.73 3.055} 0.96
} -result {{band above the hole 0.305 um, under pSD.a 0.31 um}}

test template-7.7 {hole one unit too low leaves band under pSD.a below} -body {
    check_template::tap_hole_rules {0.23 1.925 0.73 3.05} 0.96
} -result {{band below the hole 0.305 um, under pSD.a 0.31 um}}

test template-7.8 {hole one unit too far left fails at a row end} -body {
    check_template::tap_hole_rules {0.225 1.93 0.73 3.05} 0.96
} -result {{band left the hole 0.305 um, under pSD.a 0.31 um}}

test template-7.9 {hole one unit too far right fails at a row end} -body {
    check_template::tap_hole_rules {0.23 1.93 0.735 3.05} 0.96
} -result {{band right the hole 0.305 um, under pSD.a 0.31 um}}

test template-7.10 {hole just under pSD.l fails} -body {
    check_template::tap_hole_rules {0.23 2.50 0.73 2.995} 0.96
} -result {{hole 0.2475 um2, under pSD.l 0.25 um2}}

test template-7.11 {hole of exactly pSD.l passes} -body {
    check_template::tap_hole_rules {0.23 2.50 0.73 3.00} 0.96
} -result {}

test template-7.12 {hole too narrow for a tie contact fails} -body {
    check_template::tap_hole_rules {0.23 1.93 0.585 3.05} 0.96
} -result {{N tie 0.295 x 1.060 um holds no contact (0.30 um)}}

test template-7.13 {tie one unit under NW.e from the NWell edge fails} -setup {
    set saved $template::nwell_y1
    set template::nwell_y1 1.725
} -body {
    check_template::tap_hole_rules $template::tap_hole 0.96
} -cleanup {
    set template::nwell_y1 $saved
} -result {{N tie 0.235 um above the NWell edge, under NW.e 0.24 um}}

test template-7.14 {tie exactly NW.e from the NWell edge passes} -setup {
    set saved $template::nwell_y1
    set template::nwell_y1 1.72
} -body {
    check_template::tap_hole_rules $template::tap_hole 0.96
} -cleanup {
    set template::nwell_y1 $saved
} -result {}

# ------------------------------------------------------------------
# unit conversion
# ------------------------------------------------------------------

test template-3.1 {0.005 um values without magscale fail} -body {
    check_template::cell [file join $cases no_magscale_band_in_5nm_units.mag]
} -returnCodes error -match glob \
  -result {*/no_magscale_band_in_5nm_units.mag: pSD band is {-32 648 608 1344}, the template's is {-16 324 304 672}*}

test template-3.2 {0.01 um values under magscale 1 2 fail} -body {
    check_template::cell [file join $cases magscale_band_in_10nm_units.mag]
} -returnCodes error -match glob \
  -result {*/magscale_band_in_10nm_units.mag: pSD band is {-8 162 152 336}, the template's is {-16 324 304 672}*}

# ------------------------------------------------------------------
# file and outline errors
# ------------------------------------------------------------------

test template-4.1 {absent file fails naming the path} -body {
    check_template::cell [file join $cases does_not_exist.mag]
} -returnCodes error -match glob -result {*/cases/does_not_exist.mag: no such file}

test template-4.2 {first line other than magic fails} -body {
    check_template::cell [file join $cases first_line_not_magic.mag]
} -returnCodes error -match glob -result {*/first_line_not_magic.mag: not a Magic layout*}

test template-4.3 {width off the site grid fails} -body {
    check_template::cell [file join $cases width_not_whole_sites.mag]
} -returnCodes error -match glob \
  -result {*/width_not_whole_sites.mag: width 1.450 um is not a whole number of 0.48 um sites}

# ------------------------------------------------------------------
# run
# ------------------------------------------------------------------

test template-5.1 {run with no file counts a failure} -body {
    check_template::run {}
} -result 1 -match glob -errorOutput {*no .mag file given*}

test template-5.2 {run counts and names each failing file} -body {
    check_template::run [list [file join $cases band_correct.mag] \
                             [file join $cases band_missing.mag]]
} -result 1 -match glob -output {ok   band_correct:*} \
  -errorOutput {FAIL */band_missing.mag: no MASKHINTS_PSD line*}

# ------------------------------------------------------------------
# pin access
# ------------------------------------------------------------------

test template-6.1 {pin covering exactly two access points passes} -body {
    check_template::cell [file join $cases pin_two_points.mag]
} -result {pin_two_points: band {-16 324 304 672} for a width of 1.44 um, pins A reachable}

test template-6.2 {pin one unit short of its second point fails} -body {
    check_template::cell [file join $cases pin_one_unit_short.mag]
} -returnCodes error -match glob \
  -result {*/pin_one_unit_short.mag: pin A covers 1 Via1 access point(s), the template needs 2}

test template-6.3 {signal pin labelled off Metal1 fails} -body {
    check_template::cell [file join $cases pin_on_metal2.mag]
} -returnCodes error -match glob \
  -result {*/pin_on_metal2.mag: signal pin A is labelled on metal2, not metal1}

test template-6.4 {garbled pin coordinate fails} -body {
    check_template::cell [file join $cases pin_garbled.mag]
} -returnCodes error -match glob \
  -result {*/pin_garbled.mag: label A has coordinate '2x3', not an integer}

cleanupTests
