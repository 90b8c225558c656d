#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# capture_window.tcl : flop D windows against CLK beside the kit flop
# ------------------------------------------------------------------

set window_here [file dirname [file normalize [info script]]]
source [file join $window_here .. bench capture.tcl]
source [file join $window_here kit_table.tcl]

namespace eval window {
    variable root [file dirname $::window_here]

    # D and CLK slews (s), flops in a group, PULS wire of the group
    variable d_slew   50e-12
    variable clk_slew 50e-12
    variable flops    4
    variable fixture  [file join $root bench dpg_pulse.sp]

    variable begin_marker "<!-- capture window: begin, written by doc/capture_window.tcl -->"
    variable end_marker   "<!-- capture window: end -->"
}

# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

# A table of a timing group turned to the order of the wanted template
# variables, in seconds and farads
proc window::table {library timing kind wanted path} {
    set groups [liberty::groups [lindex $timing 3] $kind]
    if {[llength $groups] != 1} {
        error "liberty: [llength $groups] $kind tables where one is wanted, $path"
    }
    set group [lindex $groups 0]
    set table [liberty::table $group]
    set variables [capture::template_variables $library [lindex $group 2 0] $path]
    if {$variables eq [lreverse $wanted]} {
        set table [capture::transpose $table]
    } elseif {$variables ne $wanted} {
        error "liberty: $kind has variables '$variables', not '$wanted', $path"
    }
    set body [lindex $library 3]
    set scales [dict create \
        related_pin_transition      [capture::unit_scale $body time_unit s] \
        constrained_pin_transition  [capture::unit_scale $body time_unit s] \
        input_net_transition        [capture::unit_scale $body time_unit s] \
        total_output_net_capacitance [capture::unit_scale $body capacitive_load_unit f]]
    foreach axis {1 2} variable $wanted {
        dict set table index_$axis [lmap value [dict get $table index_$axis] {
            expr {$value * [dict get $scales $variable]}
        }]
    }
    set seconds [capture::unit_scale $body time_unit s]
    dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value * $seconds}}}]
    return $table
}

# The one timing group of a pin with a timing type and related pin
proc window::timing {library cell pin type related path} {
    set found {}
    set pin_group [capture::find_pin [capture::find_cell $library $cell $path] $pin $path]
    foreach timing [liberty::groups [lindex $pin_group 3] timing] {
        set body [lindex $timing 3]
        if {[liberty::attribute $body timing_type ""] eq $type
            && [liberty::attribute $body related_pin ""] eq $related} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "liberty: [llength $found] $type groups of $cell $pin against $related, $path"
    }
    return [lindex $found 0]
}

# The larger of the rise and fall constraint of D at a related slew
proc window::constraint {library cell type related related_slew path} {
    variable d_slew
    set timing [timing $library $cell D $type $related $path]
    set values {}
    foreach kind {rise_constraint fall_constraint} {
        set table [table $library $timing $kind {related_pin_transition constrained_pin_transition} $path]
        lappend values [capture::interpolate $table $related_slew $d_slew]
    }
    return [tcl::mathfunc::max {*}$values]
}

# capacitance of a pin in farads
proc window::capacitance {library cell pin path} {
    set pin_group [capture::find_pin [capture::find_cell $library $cell $path] $pin $path]
    set value [liberty::attribute [lindex $pin_group 3] capacitance]
    if {[catch {liberty::number $value}]} {
        error "liberty: capacitance '$value' of $cell $pin is not a number, $path"
    }
    return [expr {$value * [capture::unit_scale [lindex $library 3] capacitive_load_unit f]}]
}

# ------------------------------------------------------------------
# group
# ------------------------------------------------------------------

# capacitance (F) of every C line of the PULS wire in the pulse bench
proc window::wire_capacitance {path} {
    set total 0.0
    set count 0
    foreach line [split [files::read_text $path fixture] \n] {
        if {![regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)\s*$} $line -> value]} {
            continue
        }
        if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)f$} $value -> femto]
            || ![string is double -strict $femto]} {
            error "$path: wire capacitance '$value' is not a value in fF"
        }
        set total [expr {$total + $femto * 1e-15}]
        incr count
    }
    if {$count == 0} {
        error "$path: no C line on the PULS wire"
    }
    return $total
}

# Setup and hold of a flop against each CLK edge of its ag_dpg, at the
# PULS fall delay and slew that ag_dpg's Liberty gives at the group
# load, and the window of the larger setup and the larger hold.
proc window::flop {library cell path wire} {
    variable clk_slew
    variable flops
    set load [expr {$wire + $flops * [capacitance $library $cell PULS $path]}]
    set result [dict create load $load]
    foreach edge {rise fall} {
        set timing [timing $library ag_dpg PULS [dict get {rise rising_edge fall falling_edge} $edge] CLK $path]
        set wanted {input_net_transition total_output_net_capacitance}
        set delay [capture::interpolate [table $library $timing cell_fall $wanted $path] $clk_slew $load]
        set slew  [capture::interpolate [table $library $timing fall_transition $wanted $path] $clk_slew $load]
        set setup [constraint $library $cell setup_falling PULS $slew $path]
        set hold  [constraint $library $cell hold_falling PULS $slew $path]
        dict set result $edge [dict create delay $delay slew $slew \
                                   setup [expr {$setup - $delay}] hold [expr {$hold + $delay}]]
    }
    return [finish $result]
}

# the kit flop's setup and hold on the rising CLK edge
proc window::kit_flop {library cell path} {
    variable clk_slew
    set setup [constraint $library $cell setup_rising CLK $clk_slew $path]
    set hold  [constraint $library $cell hold_rising CLK $clk_slew $path]
    return [finish [dict create rise [dict create setup $setup hold $hold]]]
}

proc window::finish {result} {
    set setups {}
    set holds {}
    foreach edge {rise fall} {
        if {[dict exists $result $edge]} {
            lappend setups [dict get $result $edge setup]
            lappend holds [dict get $result $edge hold]
        }
    }
    dict set result setup [tcl::mathfunc::max {*}$setups]
    dict set result hold  [tcl::mathfunc::max {*}$holds]
    dict set result window [expr {[dict get $result setup] + [dict get $result hold]}]
    return $result
}

# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------

proc window::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# README block from the agtile and kit Liberty of each corner, as
# {corner agtile_path kit_path}
proc window::block {cell kit_cell corners} {
    variable fixture
    variable d_slew
    variable clk_slew
    set wire [wire_capacitance $fixture]
    set rows {}
    foreach corner $corners {
        lassign $corner name agtile_path kit_path
        set flop [flop [liberty::read_library $agtile_path] $cell $agtile_path $wire]
        set kit [kit_flop [liberty::read_library $kit_path] $kit_cell $kit_path]
        set cells [list $name]
        foreach edge {rise fall} {
            lappend cells [ps [dict get $flop $edge setup]] [ps [dict get $flop $edge hold]]
        }
        lappend cells [ps [dict get $flop window]] [ps [dict get $kit setup]] [ps [dict get $kit hold]] \
            [ps [dict get $kit window]]
        lappend rows $cells
        lappend loads [format %.1f [expr {[dict get $flop load] * 1e15}]]
    }

    set headings [list corner "setup, CLK rise" "hold, CLK rise" "setup, CLK fall" "hold, CLK fall" \
                      "$cell window" "$kit_cell setup" "$kit_cell hold" "$kit_cell window"]
    set lines [list "| [join $headings { | }] |" "|--------|[string repeat ------:| [expr {[llength $headings] - 1}]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    set text [list "Written by doc/capture_window.tcl from lib/ and the kit's typ and slow Liberty (ps)." ""]
    lappend text {*}$lines ""
    lappend text [join [list \
        "D and CLK slews are [ps $d_slew] ps." \
        "The PULS fall delay and slew of each CLK edge are ag_dpg's cell_fall and fall_transition" \
        "at the group load of [join $loads { and }] fF (the PULS wire of bench/dpg_pulse.sp and four PULS pins)." \
        "Setup is the larger of D rising and falling less that delay, and hold the larger plus it." \
        "The window is the larger setup plus the larger hold, over both CLK edges for $cell and the rising edge for $kit_cell." \
        "Tables are read bilinearly and extended linearly past their grid, as timing analysis reads them."]]
    return [join $text \n]\n
}

# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

proc window::run {arguments} {
    variable root
    variable begin_marker
    variable end_marker
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdk_root $::env(PDK_ROOT)
    }
    set kit [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set options [dict create cell ag_ndetsaff lib [file join $root lib] kit $kit readme ""]
    if {[llength $arguments] % 2} {
        error "usage: capture_window.tcl ?-cell NAME? ?-lib DIR? ?-kit DIR? ?-readme README.md?"
    }
    foreach {flag value} $arguments {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $key]} {
            error "unknown option $flag"
        }
        dict set options $key $value
    }
    set lib [dict get $options lib]
    set kit [dict get $options kit]
    set corners [list \
        [list tt [file join $lib agtile_tt_1p20V_25C.lib] [file join $kit sg13g2_stdcell_typ_1p20V_25C.lib]] \
        [list ss [file join $lib agtile_ss_1p08V_125C.lib] [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib]]]
    set block [block [dict get $options cell] sg13g2_dfrbp_1 $corners]
    if {[dict get $options readme] eq ""} {
        puts -nonewline $block
    } else {
        kit_table::replace_file [dict get $options readme] $block [list $begin_marker $end_marker "the capture window"]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::run $argv} message]} {
        puts stderr "capture_window: $message"
        exit 1
    }
}
