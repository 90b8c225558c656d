# ------------------------------------------------------------------
# draw.test : band units and LEF class of drawn leaf cells
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech template.tcl]
source [file join $here .. tech files.tcl]
source [file join $here .. tech draw.tcl]

set row_band [template::band 0.48]

# ------------------------------------------------------------------
# band in the saved file's units
# ------------------------------------------------------------------

test draw-1.1 {0.005 um file keeps the template values} -body {
    draw::file_band ag_inv_1 {magic {tech ihp-sg13g2} {magscale 1 2}} {-16 324 304 672}
} -result {-16 324 304 672}

test draw-1.2 {0.01 um file halves them} -body {
    draw::file_band ag_fill {magic {tech ihp-sg13g2} {timestamp 0}} $row_band
} -result {-8 162 56 336}

test draw-1.3 {the filler's band by hand: -0.08 to 0.56 um wide, 1.62 to 3.36 um high} -body {
    set row_band
} -result {-16 324 112 672}

test draw-1.4 {odd value in a 0.01 um file fails} -body {
    draw::file_band ag_odd {magic {tech ihp-sg13g2}} {-16 324 113 672}
} -returnCodes error -result {draw: ag_odd is saved in 0.01 um units and its band value 113 is not}

test draw-1.5 {another magscale fails} -body {
    draw::file_band ag_quarter {magic {magscale 1 4}} $row_band
} -returnCodes error -result {draw: ag_quarter has magscale 1 4, not magscale 1 2}

test draw-1.6 {two magscale lines fail} -body {
    draw::file_band ag_twice {magic {magscale 1 2} {magscale 1 2}} $row_band
} -returnCodes error -result {draw: ag_twice has magscale 1 2, magscale 1 2, not magscale 1 2}

test draw-1.7 {garbled band value fails} -body {
    draw::file_band ag_garbled {magic} {-16 324 x 672}
} -returnCodes error -result {draw: ag_garbled has band value 'x', not a whole number of units}

# ------------------------------------------------------------------
# LEF class
# ------------------------------------------------------------------

test draw-2.1 {classes of tap, filler and a logic cell} -body {
    lmap cell {ag_tap ag_fill ag_inv_1} {draw::lef_class $cell}
} -result {{CORE WELLTAP} {CORE SPACER} CORE}

cleanupTests
