# ------------------------------------------------------------------
# array_gds.test : array GDS placed from the leaves' own GDS
# ------------------------------------------------------------------
# Needs the leaf GDS of `make views` in build/gds.

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases array]
set leaves [file join $root build gds]
set script [file join $root tech array_gds.py]
set dump   [file join $here dump_gds.py]
source [file join $root tech array_plan.tcl]

close [file tempfile scratch agtile_array_gds]
file delete $scratch
file mkdir $scratch

# composes a .mag; returns {status output}
proc compose {mag {folder ""}} {
    if {$folder eq ""} {
        set folder $::leaves
    }
    set out [file join $::scratch out.gds]
    file delete -force $out
    set status [catch {exec klayout -b -r $::script -rd mag=$mag -rd leaves=$folder -rd out=$out} message]
    return [list $status $message]
}

# instances, boxes and texts of the composed GDS, read back by KLayout
proc read_back {} {
    exec klayout -b -r $::dump -rd gds=[file join $::scratch out.gds]
}

# ------------------------------------------------------------------
# placement against a hand calculation
# ------------------------------------------------------------------

test array_gds-1.1 {flipped tap at Magic's 144 672 lands at 1.44 6.72 um mirrored} -body {
    lassign [compose [file join $cases two_uses.mag]] status output
    list $status [read_back]
} -result {0 {top two_uses 0.001
box 8/0 (0,3220;2400,3500)
box 8/2 (0,3220;2400,3500)
inst ag_inv_1 r0 0,0
inst ag_tap m0 1440,6720
text 8/25 VDD 1200,3360}}

test array_gds-1.2 {the same array in 0.005 um units lands in the same place} -body {
    lassign [compose [file join $cases two_uses_magscale.mag]] status output
    list $status [lrange [split [read_back] \n] 1 end]
} -result {0 {{box 8/0 (0,3220;2400,3500)} {box 8/2 (0,3220;2400,3500)} {inst ag_inv_1 r0 0,0} {inst ag_tap m0 1440,6720} {text 8/25 VDD 1200,3360}}}

test array_gds-1.3 {printed placements name each instance} -body {
    compose [file join $cases two_uses.mag]
} -result {0 {r0_0 ag_inv_1 0.000 0.000 normal
r1_0 ag_tap 1.440 6.720 flipped
label VDD 0.000 3.220 2.400 3.500}}

test array_gds-1.4 {tap array taps sit where the row plan puts them} -body {
    lassign [compose [file join $root layout arrays ag_tap_array.mag]] status output
    source [file join $root layout arrays ag_tap_array.rows.tcl]
    set wanted {}
    foreach row [array_plan::taps $rows [file join $root layout]] index {0 1 2} {
        foreach site [lindex $row 1] {
            set x [expr {round($site * 480)}]
            if {$index == 1} {
                lappend wanted "inst ag_tap m0 $x,6720"
            } else {
                lappend wanted "inst ag_tap r0 $x,[expr {$index * 3360}]"
            }
        }
    }
    set found [lsearch -all -inline [split [read_back] \n] "inst ag_tap *"]
    list $status [llength $found] [expr {[lsort $found] eq [lsort $wanted]}]
} -result {0 18 1}

test array_gds-1.5 {tap array places 65 leaves and labels four rails} -body {
    lassign [compose [file join $root layout arrays ag_tap_array.mag]] status output
    set lines [split [read_back] \n]
    list $status [llength [lsearch -all $lines "inst *"]] \
        [lsort [lmap line [lsearch -all -inline $lines "text 8/25 *"] {lindex $line 2}]]
} -result {0 65 {VDD VDD VSS VSS}}

# ------------------------------------------------------------------
# inputs that fail
# ------------------------------------------------------------------

test array_gds-2.1 {missing .mag fails} -body {
    compose [file join $cases does_not_exist.mag]
} -match glob -result {1 {array_gds: */does_not_exist.mag: no such file*}}

test array_gds-2.2 {rotated instance fails} -body {
    compose [file join $cases rotated.mag]
} -match glob -result {1 {array_gds: */rotated.mag: r1_0 has transform *, not a row orientation*}}

test array_gds-2.3 {garbled transform fails} -body {
    compose [file join $cases garbled_transform.mag]
} -match glob -result {1 {array_gds: */garbled_transform.mag:10: garbled line 'transform 1 0 144x 0 -1 672'*}}

test array_gds-2.4 {leaf without GDS fails} -body {
    compose [file join $cases unknown_leaf.mag]
} -match glob -result {1 {array_gds: */ag_nocell.gds: no GDS of leaf cell ag_nocell*}}

test array_gds-2.5 {label off Metal1 fails} -body {
    compose [file join $cases label_metal2.mag]
} -match glob -result {1 {array_gds: */label_metal2.mag:15: label VDD is on metal2, not metal1*}}

test array_gds-2.6 {array with no leaf fails} -body {
    compose [file join $cases no_uses.mag]
} -match glob -result {1 {array_gds: */no_uses.mag: no leaf cell is placed*}}

test array_gds-2.7 {failed run leaves no GDS behind} -body {
    compose [file join $cases unknown_leaf.mag]
    file exists [file join $scratch out.gds]
} -result 0

test array_gds-2.8 {first line other than magic fails} -body {
    compose [file join $here cases first_line_not_magic.mag]
} -match glob -result {1 {array_gds: */first_line_not_magic.mag: not a Magic layout*}}

test array_gds-2.9 {top-cell paint off Metal1 fails} -body {
    compose [file join $cases paint_metal2.mag]
} -match glob -result {1 {array_gds: */paint_metal2.mag:13: top-cell paint on metal2, which is not placed*}}

test array_gds-2.10 {units finer than the GDS grid fail} -body {
    compose [file join $cases magscale_quarter.mag]
} -match glob -result {1 {array_gds: */magscale_quarter.mag: units of 0.0025 um are no whole number of 0.001 um*}}

file delete -force $scratch
cleanupTests
