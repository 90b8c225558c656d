# ------------------------------------------------------------------
# clkbuf_skew.test : clock buffer skew grid, deck and figures
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases clkbuf_skew]
set script [file join $root bench clkbuf_skew.tcl]
source $script

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

close [file tempfile scratch agtile_clkbuf_skew]
file delete $scratch
file mkdir $scratch

# the 2 by 2 grid of the crafted logs
set loads {5e-15 2e-14}
set slews {2e-11 5e-11}

proc measured {name} {
    clkbuf_skew::measure [files::read_text [file join $::cases $name] case] $::loads $::slews
}

proc worst {name} {
    set worst [dict get [measured $name] worst]
    list [format %.2f [dict get $worst skew]] [dict get $worst load] [dict get $worst slew]
}

# ------------------------------------------------------------------
# grid axes
# ------------------------------------------------------------------

test clkbuf_skew-1.1 {loads in fF and slews in ps become numbers} -body {
    list [clkbuf_skew::axis 5f,20f,250f f loads] [clkbuf_skew::axis 20p,50p,200p p slews]
} -result {{5e-15 2e-14 2.5e-13} {2e-11 5e-11 2e-10}}

test clkbuf_skew-1.2 {a load with another suffix fails} -body {
    clkbuf_skew::axis 5f,20p f loads
} -returnCodes error -result {loads '20p' is not a number with the suffix f}

test clkbuf_skew-1.3 {a grid that does not rise fails} -body {
    clkbuf_skew::axis 20p,20p p slews
} -returnCodes error -result {slews do not rise at '20p'}

test clkbuf_skew-1.4 {a single value fails} -body {
    clkbuf_skew::axis 20f f loads
} -returnCodes error -result {loads '20f' has fewer than two values}

test clkbuf_skew-1.5 {a zero load fails} -body {
    clkbuf_skew::axis 0f,20f f loads
} -returnCodes error -result {loads '0f' is not positive}

test clkbuf_skew-1.6 {a garbled value fails} -body {
    clkbuf_skew::axis 5f,,20f f loads
} -returnCodes error -result {loads '' is not a number with the suffix f}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

test clkbuf_skew-2.1 {one transient and one result line for each point} -body {
    set text [clkbuf_skew::deck ag_clkbuf_16 header.sp netlist.spice {2e-14 2.5e-13} {2e-11 5e-11 2e-10}]
    list [regexp -all -line {^tran } $text] [regexp -all {echo "result point} $text] \
        [regexp -line -inline {^xdut .*$} $text] [regexp -all -line {^alterparam cload = 250f$} $text]
} -result {6 6 {{xdut A X VDD VSS ag_clkbuf_16}} 3}

test clkbuf_skew-2.2 {the input falls after the slowest ramp and the settling time} -body {
    set text [clkbuf_skew::deck ag_clkbuf_4 header.sp netlist.spice {5e-15 2e-14} {2e-11 1.2e-10}]
    regexp -line -inline {^vin .*$} $text
} -result {{vin A 0 pwl(0 0 2e-10 0 {2e-10+ramp} {vdd} 1.6e-9 {vdd} {1.6e-9+ramp} 0)}}

test clkbuf_skew-2.3 {a cell name that is no subcircuit name fails} -body {
    clkbuf_skew::main {{ag clkbuf} 5f,20f 20p,50p}
} -returnCodes error -result {cell 'ag clkbuf' is not a subcircuit name}

test clkbuf_skew-2.4 {two arguments fail} -body {
    clkbuf_skew::main {ag_clkbuf_4 5f,20f}
} -returnCodes error -match glob -result {usage: *}

# ------------------------------------------------------------------
# figures from crafted logs
# ------------------------------------------------------------------

# By hand, skew = 200 |rise - fall| / (rise + fall):
#   load 0, slew 0: 200 x 10 / 190 = 10.53 %   (rise 100 ps, fall 90 ps)
#   load 0, slew 1: 0
#   load 1, slew 0: 200 x 10 / 250 =  8.00 %
#   load 1, slew 1: 200 x 10 / 290 =  6.90 %
test clkbuf_skew-3.1 {every point's skew by hand} -body {
    lmap point [dict get [measured good.txt] points] {format %.2f [dict get $point skew]}
} -result {10.53 0.00 8.00 6.90}

test clkbuf_skew-3.2 {the worst point is the first one} -body {
    worst good.txt
} -result {10.53 5e-15 2e-11}

test clkbuf_skew-3.3 {the worst point moved to the third} -body {
    worst worst_moved.txt
} -result {10.53 2e-14 2e-11}

test clkbuf_skew-3.4 {the figures name the worst point's delays} -body {
    set lines [split [clkbuf_skew::report [measured good.txt]] \n]
    lrange $lines end-3 end
} -result {{skew_max_pct = 10.53} {rise_ps = 100.00} {fall_ps = 90.00} {worst load=5f slew=20p}}

foreach {number name message} {
    4.1 missing_point.txt  {no result at load 20f, slew 50p}
    4.2 twice.txt          {point load=1 slew=1 is reported twice}
    4.3 off_grid.txt       {result off the grid at index 2 0}
    4.4 negative.txt       {point load=1 slew=1 has a delay of rise -1.5e-10 s, fall 1.4e-10 s}
    4.5 measure_failed.txt {results: ngspice reported: meas rise_delay failed!}
    4.6 garbled.txt        {results: garbled field 'fall=' in 'result point load=1 slew=1 rise=1.5e-10 fall='}
    4.7 no_fall.txt        {a point has no fall}
    4.8 no_result.txt      {results: the run printed no result line}
    4.9 empty.txt          {results: the run printed no result line}
} {
    test clkbuf_skew-$number "a log with [file rootname $name] fails" -body {
        measured $name
    } -returnCodes error -result $message
}

test clkbuf_skew-4.10 {a missing log fails} -body {
    measured no_such.txt
} -returnCodes error -match glob -result {case: cannot read *no_such.txt}

# ------------------------------------------------------------------
# one simulated grid
# ------------------------------------------------------------------

# The bench on the extracted ag_clkbuf_4 at tt, with the header the
# characteriser writes; a skew under 10 % and delays of 50 to 300 ps.
test clkbuf_skew-5.1 {ag_clkbuf_4 extracted at tt} -body {
    set netlist [file join $root build extracted ag_clkbuf_4.spice]
    set header [file join $scratch header.sp]
    files::write_text $header [spice::header {name tt process tt vdd 1.2 temp 25}]\n
    set env(SIGNOFF_DIR) $scratch
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
    set lines [split [clkbuf_skew::main {ag_clkbuf_4 5f,60f 20p,200p}] \n]
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict with figures {}
    list [llength $lines] [expr {$skew_max_pct < 10}] \
        [expr {$rise_ps > 50 && $rise_ps < 300}] [expr {$fall_ps > 50 && $fall_ps < 300}]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {8 1 1 1}

file delete -force $scratch
cleanupTests
