#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# device_leakage.tcl : lv MOS off current table at every corner
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach file {spice.tcl pool.tcl} {
    source [file join $here .. char $file]
}

namespace eval device_leakage {
    variable root     [file dirname $::here]
    variable template [file join $::here device_leakage.sp]
    variable devices  {sg13_lv_nmos sg13_lv_pmos}
    variable lengths  {0.13 0.5 1.0}

    # An off device stays below a few nA per um at ss, while a device
    # wired on carries over 10 uA per um even at L = 1 um. A current
    # over this ceiling (A per um) is refused as a wiring fault.
    variable ceiling  1e-7
}

# The kit's .spiceinit loads the OSDI models from $PDK_ROOT, so the
# default that spice::pdk_models assumes is exported when it is unset.
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

# The corner header goes right after the title line and banner, so
# ngspice still reads the title as the first line.
proc device_leakage::deck {corner} {
    variable template
    set lines [split [files::read_text $template deck] \n]

    set index 0
    while {$index < [llength $lines] && [string index [lindex $lines $index] 0] eq "*"} {
        incr index
    }
    if {$index == 0} {
        error "deck: $template has no title line"
    }
    set lines [linsert $lines $index "" [spice::header $corner]]
    return [join $lines \n]
}

# ------------------------------------------------------------------
# results
# ------------------------------------------------------------------

# Off current in A per um of each device and length of one run
# folder, as a dict keyed by {device length}.
proc device_leakage::currents {folder} {
    variable devices
    variable lengths
    variable ceiling
    set log [spice::log $folder]
    if {[catch {spice::results $log} rows]} {
        error "$folder: $rows"
    }
    set currents [dict create]
    foreach row $rows {
        set device [dict get $row name]
        if {$device ni $devices} {
            error "$folder: result for unknown device '$device'"
        }
        foreach key {l_um off_a_per_um} {
            if {![dict exists $row $key]} {
                error "$folder: result for $device has no $key"
            }
        }
        set length ""
        foreach candidate $lengths {
            if {abs([dict get $row l_um] - $candidate) < 1e-6} {
                set length $candidate
            }
        }
        if {$length eq ""} {
            error "$folder: result for $device at unknown L = [dict get $row l_um] um"
        }
        if {[dict exists $currents [list $device $length]]} {
            error "$folder: two results for $device at L = $length um"
        }

        # NaN compares false and Inf passes a bare > 0
        set current [dict get $row off_a_per_um]
        if {!($current > 0 && $current < Inf)} {
            error "$folder: $device at L = $length um has off current $current A, not a positive finite number"
        }
        if {$current > $ceiling} {
            error "$folder: $device at L = $length um has off current $current A per um, over $ceiling, so it is not off"
        }
        dict set currents [list $device $length] $current
    }
    foreach device $devices {
        foreach length $lengths {
            if {![dict exists $currents [list $device $length]]} {
                error "$folder: no result for $device at L = $length um"
            }
        }
    }
    return $currents
}

# a plain number with three significant digits
proc device_leakage::significant {value} {
    set exponent [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {max(0, 2 - $exponent)}]
    set step [expr {10.0 ** ($exponent - 2)}]
    return [format %.*f $decimals [expr {round($value / $step) * $step}]]
}

# ------------------------------------------------------------------
# table
# ------------------------------------------------------------------

proc device_leakage::table {corners currents} {
    variable devices
    variable lengths
    set lines [list "# written by bench/device_leakage.tcl from bench/device_leakage.sp"]
    lappend lines "# drain current per um of width, W = 1 um, gate, source and bulk at the off rail, |Vds| = vdd"
    dict for {name corner} $corners {
        lappend lines [format "# %-4s process %s, %s V, %s C" $name \
                           [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    lappend lines ""

    set heading [format "%-14s %6s" device "L um"]
    dict for {name corner} $corners {
        append heading [format " %12s" "$name pA/um"]
    }
    lappend lines $heading
    foreach device $devices {
        foreach length $lengths {
            set line [format "%-14s %6.2f" $device $length]
            dict for {name corner} $corners {
                set current [dict get $currents $name [list $device $length]]
                append line [format " %12s" [significant [expr {$current * 1e12}]]]
            }
            lappend lines $line
        }
    }
    return [join $lines \n]\n
}

# Reads every corner's run folder and writes the table. An older table
# is removed first, so a failed run never leaves one behind.
proc device_leakage::report {corners run output} {
    file delete -force $output $output.part
    set currents [dict create]
    dict for {name corner} $corners {
        dict set currents $name [currents [file join $run $name]]
    }
    files::write_text $output [table $corners $currents]
    return $currents
}

# ------------------------------------------------------------------
# one run
# ------------------------------------------------------------------

proc device_leakage::run {output run} {
    set corners [spice::corners]
    set jobs {}
    dict for {name corner} $corners {
        set folder [file join $run $name]
        file delete -force $folder
        lappend jobs [list $name $folder [spice::prepare $folder [deck $corner]]]
    }

    set started [clock milliseconds]
    pool::run $jobs
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    report $corners $run $output
    puts "device_leakage: [llength $jobs] runs in $wall s; wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: device_leakage.tcl ?OUTPUT.txt? ?RUN_FOLDER?"
        exit 2
    }
    set output [file join $device_leakage::root build bench device_leakage.txt]
    set run    [file join $device_leakage::root build bench device_leakage]
    if {[llength $argv] > 0} {
        set output [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        set run [lindex $argv 1]
    }
    if {[catch {device_leakage::run $output $run} message]} {
        puts stderr "device_leakage: $message"
        exit 1
    }
}
