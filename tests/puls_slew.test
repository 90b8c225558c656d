# ------------------------------------------------------------------
# puls_slew.test : far-flop PULS fall, fixture loads against real flops
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set cases   [file join $here cases puls_slew]
source [file join $root bench capture.tcl]

set fixture [file join $root bench dpg_pulse.sp]
set driver  [file join $root build extracted ag_dpg.spice]
set flop    [file join $root build extracted ag_ndetsaff.spice]
set tt      [dict get [spice::corners] tt]

# Far-flop fall slew with four extracted ag_ndetsaff on the wire over
# the slew with the fixture's four flop_puls loads, after the first
# rising CLK edge at tt. The extracted flop takes less PULS charge over
# the fall than a flop_puls load, mostly because the fixture's devices
# carry the kit's pre-layout allowance.
set figure    0.886
set tolerance 0.01

# Q load of every real flop, F
set q_load 30e-15

# transient, s
set stop     2.2e-9
set step     1e-12
set max_step 2e-12

# ------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------

# 20 to 80 % fall time (s) of the first full pulse of a node after the
# first rising CLK edge. The fall must pass 20 % of vdd before the node
# rises through 50 % again.
proc fall_slew {waveform vdd {node v(f4)}} {
    set times [dict get $waveform time]
    set clock [dpg_pulse::column $waveform v(clk) waveform]
    set values [dpg_pulse::column $waveform $node waveform]
    foreach share {0.2 0.5 0.8} {
        set found($share) [dpg_pulse::crossings $times $values [expr {$share * $vdd}]]
    }

    set edge ""
    foreach crossing [dpg_pulse::crossings $times $clock [expr {$vdd / 2.0}]] {
        if {[lindex $crossing 1] eq "rise"} {
            set edge [lindex $crossing 0]
            break
        }
    }
    if {$edge eq ""} {
        error "CLK never rises through 50 %"
    }

    # 50 % rise and fall of the pulse, and the next rise after it
    set rise ""
    set fall ""
    set next Inf
    foreach crossing $found(0.5) {
        lassign $crossing time direction
        if {$time < $edge} {
            continue
        }
        if {$rise eq ""} {
            if {$direction eq "rise"} {
                set rise $time
            }
        } elseif {$fall eq ""} {
            set fall $time
        } else {
            set next $time
            break
        }
    }
    if {$fall eq ""} {
        error "$node makes no pulse through 50 % after the CLK rise at [format %.4g $edge] s"
    }

    set high ""
    foreach crossing $found(0.8) {
        lassign $crossing time direction
        if {$time > $rise && $time <= $fall && $direction eq "fall"} {
            set high $time
        }
    }
    set low ""
    foreach crossing $found(0.2) {
        lassign $crossing time direction
        if {$time >= $fall && $time < $next && $direction eq "fall"} {
            set low $time
            break
        }
    }
    if {$high eq "" || $low eq ""} {
        error "$node does not fall from 80 to 20 % after its 50 % fall at [format %.4g $fall] s"
    }
    return [expr {$low - $high}]
}

proc against {ratio} {
    global figure tolerance
    if {abs($ratio / $figure - 1) <= $tolerance} {
        return "within [format %g [expr {$tolerance * 100}]] % of $figure"
    }
    return "ratio [format %.4f $ratio], off $figure by [format %.2f [expr {($ratio / $figure - 1) * 100}]] %"
}

proc wave {name} {
    dpg_pulse::read_waveform [file join $::cases $name.txt]
}

# seconds as picoseconds, for readable results
proc ps {value} {
    format %.3f [expr {$value * 1e12}]
}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

# The fixture deck with the corner's header and the driver, and its
# control part replaced by a run that stops after the first pulse.
# With a flop netlist, each flop_puls load becomes an ag_ndetsaff on
# the same pin, D tied to the given level and Q loaded and starting
# there.
proc deck {fixture corner driver {flop ""} {level 0}} {
    global q_load stop step max_step
    set lines [split [files::read_text $fixture fixture] \n]
    set end [lsearch -regexp $lines {^\s*\.control}]
    if {$end < 0} {
        error "fixture $fixture has no .control part"
    }

    set text [list [lindex $lines 0] [spice::header $corner] ".include $driver"]
    if {$flop ne ""} {
        lappend text ".include $flop"
        set ports [dict get [capture::netlist_ports $flop ag_ndetsaff] ag_ndetsaff]
        set rail [expr {$level ? "VDD" : "VSS"}]
    }
    set loads 0
    foreach line [lrange $lines 1 $end-1] {
        if {![regexp -nocase {^x(\S+)\s+(F\d+)\s+VDD\s+VSS\s+flop_puls\s*$} $line -> name pin]} {
            lappend text $line
            continue
        }
        incr loads
        if {$flop eq ""} {
            lappend text $line
            continue
        }
        lappend text [capture::instance x$name ag_ndetsaff $ports [list D $rail PULS $pin Q Q$pin VDD VDD VSS VSS]] \
            "cq$name Q$pin 0 [format %.5g $q_load]" \
            ".nodeset v(Q$pin)=[expr {$level ? [dict get $corner vdd] : 0}]"
    }
    if {$loads != 4} {
        error "fixture $fixture has $loads flop_puls loads, not 4"
    }

    set vectors [expr {$flop eq "" ? "v(clk) v(f4)" : "v(clk) v(f4) v(qf4)"}]
    lappend text ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "tran $step $stop 0 $max_step" "wrdata puls.txt $vectors" "echo \"result run finished=1\"" ".endc" ".end"
    return [join $text \n]\n
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------

# Each tclsh gets its own run folder, kept when a test fails.
set run [file join $root build run puls_slew_test-[pid]]

# The fixture run and one real-flop run for each D level, as a dict
# of waveforms. A run that logs an error or stops short fails.
proc simulate {} {
    global run fixture driver flop tt stop
    foreach path [list $driver $flop] {
        if {![file readable $path]} {
            error "simulate: no extracted netlist $path"
        }
    }
    file delete -force $run

    set decks [dict create \
        fixture [deck $fixture $tt $driver] \
        low     [deck $fixture $tt $driver $flop 0] \
        high    [deck $fixture $tt $driver $flop 1]]
    set jobs {}
    dict for {name text} $decks {
        set folder [file join $run $name]
        lappend jobs [list $name $folder [spice::prepare $folder $text]]
    }
    pool::run $jobs 2

    set waveforms [dict create]
    foreach name [dict keys $decks] {
        set folder [file join $run $name]
        spice::results [spice::log $folder]
        set waveform [dpg_pulse::read_waveform [file join $folder puls.txt]]
        if {[lindex [dict get $waveform time] end] < $stop * (1 - 1e-6)} {
            error "simulate: the $name run stops before [format %.4g $stop] s"
        }
        dict set waveforms $name $waveform
    }
    return $waveforms
}

# ------------------------------------------------------------------
# fall slew
# ------------------------------------------------------------------

test puls_slew-1.1 {the first pulse after the CLK rise, 80 to 20 % of a 100 ps linear fall} -body {
    ps [fall_slew [wave ramp] 1.2]
} -result 60.000

test puls_slew-1.2 {a fall that ends just under 20 % of vdd is measured to its crossing} -body {
    ps [fall_slew [wave fall_just_full] 1.2]
} -result 74.227

test puls_slew-1.3 {a fall that stops just above 20 % of vdd fails, the next pulse's fall aside} -body {
    fall_slew [wave fall_short] 1.2
} -returnCodes error -result {v(f4) does not fall from 80 to 20 % after its 50 % fall at 9.632e-10 s}

test puls_slew-1.4 {a node without a pulse after the CLK rise fails} -body {
    fall_slew [wave no_pulse] 1.2
} -returnCodes error -result {v(f4) makes no pulse through 50 % after the CLK rise at 5.5e-10 s}

test puls_slew-1.5 {a CLK that never rises fails} -body {
    fall_slew [wave no_clock_rise] 1.2
} -returnCodes error -result {CLK never rises through 50 %}

test puls_slew-1.6 {a wave without the far flop fails} -body {
    fall_slew [wave no_probe] 1.2
} -returnCodes error -result {waveform has no column v(f4)}

test puls_slew-1.7 {a garbled wave fails} -body {
    wave garbled
} -returnCodes error -match glob -result {*garbled.txt:11: garbled line, '1.2x' is not a finite number}

test puls_slew-1.8 {a missing wave fails} -body {
    wave absent
} -returnCodes error -match glob -result {waveform: cannot read */absent.txt}

# ------------------------------------------------------------------
# ratio
# ------------------------------------------------------------------

test puls_slew-2.1 {a ratio just inside the tolerance passes on both sides} -body {
    list [against [expr {$figure * (1 + 0.999 * $tolerance)}]] [against [expr {$figure * (1 - 0.999 * $tolerance)}]]
} -result {{within 1 % of 0.886} {within 1 % of 0.886}}

test puls_slew-2.2 {a ratio just past the tolerance fails on both sides} -body {
    list [against [expr {$figure * 1.0101}]] [against [expr {$figure * 0.9899}]]
} -result {{ratio 0.8949, off 0.886 by 1.01 %} {ratio 0.8771, off 0.886 by -1.01 %}}

# ------------------------------------------------------------------
# decks
# ------------------------------------------------------------------

test puls_slew-3.1 {the real-flop deck puts a flop on every load pin in the netlist's port order} -body {
    set text [deck $fixture $tt $driver [file join $cases flop.spice] 1]
    list [regexp -all -inline -line {^xflop\d .*$} $text] [regexp -all -line {^\.nodeset v\(QF\d\)=1.2$} $text] \
        [regexp -all -line {^x\S+ .*flop_puls\s*$} $text]
} -result {{{xflop1 QF1 VDD VDD VSS F1 ag_ndetsaff} {xflop2 QF2 VDD VDD VSS F2 ag_ndetsaff} {xflop3 QF3 VDD VDD VSS F3 ag_ndetsaff} {xflop4 QF4 VDD VDD VSS F4 ag_ndetsaff}} 4 0}

test puls_slew-3.2 {the fixture deck keeps the fixture's loads and replaces its control part} -body {
    set text [deck $fixture $tt $driver]
    list [regexp -all -line {^xflop\d F\d VDD VSS flop_puls$} $text] [regexp -all -line {^\.control$} $text] \
        [regexp -line {^tran 1e-12 2.2e-9 0 2e-12$} $text] [regexp -line {^wrdata puls.txt v\(clk\) v\(f4\)$} $text]
} -result {4 1 1 1}

test puls_slew-3.3 {a fixture with three loads fails} -body {
    deck [file join $cases three_loads.sp] $tt $driver
} -returnCodes error -match glob -result {fixture */three_loads.sp has 3 flop_puls loads, not 4}

test puls_slew-3.4 {a flop netlist without ag_ndetsaff fails} -body {
    deck $fixture $tt $driver $driver
} -returnCodes error -match glob -result {no .subckt ag_ndetsaff in */ag_dpg.spice}

# ------------------------------------------------------------------
# fixture loads against four extracted flops at tt
# ------------------------------------------------------------------

test puls_slew-4.1 {the three runs finish with every real far flop starting at its D level} -body {
    set waveforms [simulate]
    list [dict keys $waveforms] [lmap name {low high} {
        expr {abs([lindex [dict get $waveforms $name v(qf4)] 0] - ($name eq "high" ? 1.2 : 0)) < 0.06}
    }]
} -result {{fixture low high} {1 1}}

foreach {number name value} {2 low 0 3 high 1} {
    test puls_slew-4.$number "far-flop fall slew on real flops capturing $value over that on the fixture" -body {
        set slew [fall_slew [dict get $waveforms $name] 1.2]
        against [expr {$slew / [fall_slew [dict get $waveforms fixture] 1.2]}]
    } -result {within 1 % of 0.886}
}

# The characteriser's own pulse run (build/char, from `make`) takes its
# PULS slew index from the narrow pulse at the far flop of four
# extracted flops with D high, so it must give the slew of this test's
# run of the same group.
test puls_slew-4.4 {the characteriser's far-flop slew agrees with the real flops capturing 1} -body {
    source [file join $root char char.tcl]
    set path [file join $root build char tt ag_ndetsaff shape shape.txt]
    set shapes [char::shapes [char::wave $path] 1.2]
    set own [expr {[dict get $shapes narrow slew] * 1e-9}]
    set slew [fall_slew [dict get $waveforms high] 1.2]
    expr {abs($own / $slew - 1) <= $tolerance ? "within 1 %" : "characteriser [ps $own] ps, this run [ps $slew] ps"}
} -result {within 1 %}

if {$tcltest::numTests(Failed) == 0} {
    file delete -force $run
}
cleanupTests
