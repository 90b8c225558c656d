# ------------------------------------------------------------------
# block.test : every row cell is instantiated in the test block
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases block]
set config [file join $root signoff agtile.toml]
set block  [file join $root block agtile_block.v]
source [file join $root block netlist_cells.tcl]
source [file join $root block platform.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# ------------------------------------------------------------------
# committed netlist and configuration
# ------------------------------------------------------------------

test block-1.1 {committed netlist holds every row cell of the configuration} -body {
    set counts [netlist_cells::check $config $block]
    expr {[lsort [dict keys $counts]] eq [lsort [netlist_cells::library_cells $config]]}
} -result 1

test block-1.2 {instance counts of the committed netlist} -body {
    set counts [netlist_cells::check $config $block]
    list [dict get $counts ag_ndetsaff] [dict get $counts ag_dpg] \
        [dict get $counts ag_tap] [dict get $counts ag_fill]
} -result {4 1 1 1}

test block-1.3 {cells array over several lines, other tables ignored} -body {
    netlist_cells::library_cells [case multiline_cells.toml]
} -result {ag_tap ag_ndetsaff ag_dpg}

test block-1.4 {concatenations, bus bits and comments are read} -body {
    netlist_cells::instances [case concatenation.v] agtile_block
} -result {ag_tap ag_ndetsaff ag_dpg}

# ------------------------------------------------------------------
# a missing cell fails
# ------------------------------------------------------------------

test block-2.1 {netlist without ag_fill fails} -body {
    netlist_cells::check $config [case missing_fill.v]
} -returnCodes error -match glob -result {*missing_fill.v: module agtile_block has no instance of ag_fill}

test block-2.2 {a listed cell that the netlist lacks fails} -body {
    netlist_cells::check [case one_more_cell.toml] $block
} -returnCodes error -match glob -result {*agtile_block.v: module agtile_block has no instance of ag_detsaff}

test block-2.3 {a netlist with exactly the listed cells passes} -body {
    netlist_cells::check [case multiline_cells.toml] [case concatenation.v]
} -result {ag_tap 1 ag_ndetsaff 1 ag_dpg 1}

test block-2.4 {two missing cells are both named} -body {
    netlist_cells::check [case one_more_cell.toml] [case concatenation.v]
} -returnCodes error -match glob -result {*concatenation.v: module agtile_block has no instance of ag_fill, ag_inv_1, ag_inv_2, ag_inv_4, ag_buf_4, ag_clkbuf_4, ag_clkbuf_16, ag_tiehl, ag_detsaff}

# ------------------------------------------------------------------
# garbled or missing netlist
# ------------------------------------------------------------------

test block-3.1 {lost semicolon fails} -body {
    netlist_cells::check $config [case garbled.v]
} -returnCodes error -match glob -result {*garbled.v: instance pulse_generator of module agtile_block: unbalanced brackets}

test block-3.2 {missing endmodule fails} -body {
    netlist_cells::check $config [case no_endmodule.v]
} -returnCodes error -match glob -result {*no_endmodule.v: no module agtile_block ending in endmodule}

test block-3.3 {netlist of another module fails} -body {
    netlist_cells::check $config [case other_module.v]
} -returnCodes error -match glob -result {*other_module.v: no module agtile_block ending in endmodule}

test block-3.4 {missing netlist fails} -body {
    netlist_cells::check $config [case absent.v]
} -returnCodes error -match glob -result {netlist_cells: cannot read *absent.v}

test block-3.5 {positional connections are refused} -body {
    netlist_cells::connections {A, B}
} -returnCodes error -result {'A' is not a named port connection}

# ------------------------------------------------------------------
# missing or garbled configuration
# ------------------------------------------------------------------

test block-4.1 {missing configuration fails} -body {
    netlist_cells::check [case absent.toml] $block
} -returnCodes error -match glob -result {netlist_cells: cannot read *absent.toml}

test block-4.2 {configuration without a library table fails} -body {
    netlist_cells::check [case no_library.toml] $block
} -returnCodes error -match glob -result {*no_library.toml: \[library\] has no cells array}

test block-4.3 {library table without cells fails} -body {
    netlist_cells::check [case no_cells.toml] $block
} -returnCodes error -match glob -result {*no_cells.toml: \[library\] has no cells array}

test block-4.4 {empty cells array fails} -body {
    netlist_cells::check [case empty_cells.toml] $block
} -returnCodes error -match glob -result {*empty_cells.toml: \[library\] cells is empty}

test block-4.5 {unquoted cell name fails} -body {
    netlist_cells::check [case unquoted_cell.toml] $block
} -returnCodes error -match glob -result {*unquoted_cell.toml: cells entry 'ag_fill' is not a quoted cell name}

# ------------------------------------------------------------------
# tap positions of the platform's tapcell script
# ------------------------------------------------------------------

# Greatest distance in sites from any site edge of a row to the middle
# of its nearest tap.
proc farthest {sites tap_sites starts} {
    set worst 0
    for {set x 0} {$x <= $sites} {incr x} {
        set nearest $sites
        foreach start $starts {
            set nearest [expr {min($nearest, abs($x - ($start + $tap_sites / 2)))}]
        }
        set worst [expr {max($worst, $nearest)}]
    }
    return $worst
}

test block-5.1 {half tap gap by hand: 18 um is 37.5 sites of 0.48 um, taken down} -body {
    platform::tap_half_sites
} -result 37

test block-5.2 {row of 38 sites: one tap at its end, 17.76 um from the start} -body {
    set starts [platform::tap_starts 38 2 37]
    list $starts [expr {[farthest 38 2 $starts] * 0.48}]
} -result {36 17.759999999999998}

test block-5.3 {row of 74 sites: one tap, both ends exactly 37 sites away} -body {
    set starts [platform::tap_starts 74 2 37]
    list $starts [farthest 74 2 $starts]
} -result {36 37}

test block-5.4 {row of 75 sites, one past: a second tap at the end} -body {
    set starts [platform::tap_starts 75 2 37]
    list $starts [farthest 75 2 $starts]
} -result {{36 73} 37}

test block-5.5 {row shorter than a tap gets none, a row of one tap gets one} -body {
    list [platform::tap_starts 1 2 37] [platform::tap_starts 2 2 37]
} -result {{} 0}

test block-5.6 {every row of 2 to 400 sites is covered, taps inside the row} -body {
    set bad {}
    for {set sites 2} {$sites <= 400} {incr sites} {
        set starts [platform::tap_starts $sites 2 37]
        if {[farthest $sites 2 $starts] > 37
                || [lindex $starts 0] < 0 || [lindex $starts end] > $sites - 2} {
            lappend bad $sites
        }
    }
    set bad
} -result {}

test block-5.7 {generated tapcell script carries the same placement} -body {
    set text [platform::tapcell_tcl]
    list [string match "*proc tap_starts {sites tap_sites half_sites}*" $text] \
        [string match {*$tap_sites 37]*} $text]
} -result {1 1}

cleanupTests
