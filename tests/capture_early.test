# ------------------------------------------------------------------
# capture_early.test : early-D capture bench, pattern and verdict
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases capture_early]
set script [file join $root bench capture_early.tcl]
source $script

close [file tempfile scratch agtile_early]
file delete $scratch
file mkdir $scratch

proc waveform {name} {
    dpg_pulse::read_waveform [file join $::cases $name.txt]
}

# every bit's PULS rising at the same time on each edge
proc pulses {rises} {
    set found [dict create]
    for {set bit 1} {$bit <= 4} {incr bit} {
        set edge 0
        foreach rise $rises {
            dict set found $bit [incr edge] rise $rise
        }
    }
    return $found
}

proc ps {value} {
    if {$value eq ""} {
        return ""
    }
    format %.2f [expr {$value * 1e12}]
}

# ------------------------------------------------------------------
# pattern and stimulus
# ------------------------------------------------------------------

test early-1.1 {every bit meets the four cases after both CLK edges} -body {
    early::check_pattern 4
    llength [early::coverage 2]
} -result 8

test early-1.2 {a pattern without a 1 to 0 capture on a rising edge fails} -body {
    early::check_pattern 4 {1 0 0 1 1 0 0 0 1 1 1 1}
} -returnCodes error -result {bit 1 never goes from 1 to 0 on a rising CLK edge}

test early-1.3 {a pattern without a 0 to 1 capture on a falling edge fails} -body {
    early::check_pattern 4 {1 1 0 0 1 1 0 0 1 0 1 0}
} -returnCodes error -result {bit 1 never goes from 0 to 1 on a falling CLK edge}

test early-1.4 {a value other than 0 or 1 fails} -body {
    early::value 1 2 {1 x 0}
} -returnCodes error -result {pattern '1 x 0' has no value 0 or 1 for edge 2}

test early-1.5 {D changes 1.5 ns before each edge that changes it, at the inverted input} -body {
    lassign [early::source 1 5 {1 0 0 1 1}] start steps
    list $start [lmap step $steps {list [format %.4g [lindex $step 0]] [lindex $step 1]}]
} -result {0 {{2.5e-09 1} {8.5e-09 0}}}

test early-1.6 {a complement bit starts and steps the other way} -body {
    lassign [early::source 2 5 {1 0 0 1 1}] start steps
    list $start [lmap step $steps {lindex $step 1}]
} -result {1 {0 1}}

test early-1.7 {Q is read 50 ps before the next CLK edge} -body {
    format %.4g [early::sample_time 1e-9]
} -result 3.95e-09

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

proc deck_lines {} {
    set ports [capture::netlist_ports [file join $::cases cells.spice] [dict keys $early::cells]]
    split [early::deck header.spice cells.spice $ports 1.08 12] \n
}

test early-2.1 {the clock buffer drives ag_dpg with 5 fF beside it} -body {
    lsearch -all -inline -regexp [deck_lines] {^(xbuf|cbuf|xdpg) }
} -result {{xbuf CLK CLKB VDD VSS ag_clkbuf_4} {cbuf CLKB 0 5e-15} {xdpg CLKB PULS VDD VSS ag_dpg}}

test early-2.2 {30 fF on the first and last Q and 1 fF on the middle two} -body {
    lsearch -all -inline -regexp [deck_lines] {^cq}
} -result {{cq1 Q1 0 3e-14} {cq2 Q2 0 1e-15} {cq3 Q3 0 1e-15} {cq4 Q4 0 3e-14}}

test early-2.3 {the start guess is the opposite of the first value} -body {
    lrange [lsearch -all -inline -regexp [deck_lines] {^\.nodeset}] 0 1
} -result {{.nodeset v(Q1)=0 v(xbit1.QI)=0 v(xbit1.QB)=1.08} {.nodeset v(Q2)=1.08 v(xbit2.QI)=1.08 v(xbit2.QB)=0}}

test early-2.4 {the run lasts a half period past the last edge} -body {
    lsearch -inline -regexp [deck_lines] {^tran }
} -result {tran 1e-12 3.7e-08 0 5e-12}

test early-2.5 {a netlist without the clock buffer fails} -body {
    capture::netlist_ports [file join $here cases capture cells.spice] [dict keys $early::cells]
} -returnCodes error -match glob -result {no .subckt ag_clkbuf_4 in */cells.spice}

# ------------------------------------------------------------------
# verdict
# ------------------------------------------------------------------

# In q_edges.txt edge 2 switches every bit. PULS rises at 4.2 ns. Q1
# crosses 50 % at 4.6225 ns, Q2 at 4.7 ns and Q3 at 4.64452 ns, so the
# delays are 422.50, 500.00 and 444.52 ps. At the 6.95 ns sample Q3
# lies 0.119 V from its rail, inside 10 % of 1.2 V, and Q4 0.121 V,
# outside.
proc edge_verdicts {rises} {
    early::verdicts [waveform q_edges] 1.2 {1e-9 4e-9} $rises {1 0}
}

test early-3.1 {Q just inside 10 % of the rail captures and just outside misses} -body {
    lmap verdict [edge_verdicts [pulses {1.2e-9 4.2e-9}]] {
        dict with verdict {}
        list $bit $edge $captured
    }
} -result {{1 1 1} {1 2 1} {2 1 1} {2 2 1} {3 1 1} {3 2 1} {4 1 1} {4 2 0}}

test early-3.2 {delays from the PULS rise to the 50 % crossing, as the ramps of the case give them} -body {
    lmap verdict [edge_verdicts [pulses {1.2e-9 4.2e-9}]] {
        dict with verdict {}
        ps $delay
    }
} -result {{} 422.50 {} 500.00 {} 444.52 {} {}}

test early-3.3 {the report counts the miss and gives the slowest capture} -body {
    early::report [edge_verdicts [pulses {1.2e-9 4.2e-9}]]
} -result {missed: bit 4 on edge 2 (CLK fall), 0 to 1, Q at 1.079 V
missed = 1
delay_max_ps = 500.00}

test early-3.4 {the slowest capture in the other order} -body {
    set rises [pulses {1.2e-9 4.2e-9}]
    dict set rises 2 2 rise 4.3e-9
    dict set rises 3 2 rise 4.3e-9
    lindex [split [early::report [edge_verdicts $rises]] \n] end
} -result {delay_max_ps = 422.50}

test early-3.5 {a switching capture that finds Q already there has no delay} -body {
    set rises [pulses {1.2e-9 4.2e-9}]
    dict set rises 1 2 rise 4.9e-9
    set verdict [lindex [edge_verdicts $rises] 1]
    list [dict get $verdict captured] [dict get $verdict delay]
} -result {1 {}}

test early-3.6 {a miss on the first edge names the start} -body {
    set verdicts [early::verdicts [waveform q_edges] 1.2 {1e-9} [pulses {1.2e-9}] {0}]
    lrange [split [early::report [concat $verdicts [edge_verdicts [pulses {1.2e-9 4.2e-9}]]]] \n] 0 end-2
} -result {{missed: bit 1 on edge 1 (CLK rise), the start to 0, Q at 1.200 V} {missed: bit 2 on edge 1 (CLK rise), the start to 1, Q at 0.000 V} {missed: bit 3 on edge 1 (CLK rise), the start to 0, Q at 1.200 V} {missed: bit 4 on edge 1 (CLK rise), the start to 1, Q at 0.000 V} {missed: bit 4 on edge 2 (CLK fall), 0 to 1, Q at 1.079 V}}

test early-3.7 {a run in which no capture switches Q fails} -body {
    early::report [early::verdicts [waveform q_edges] 1.2 {1e-9} [pulses {1.2e-9}] {1}]
} -returnCodes error -result {no capture switched Q, so the run gives no delay}

# ------------------------------------------------------------------
# run output
# ------------------------------------------------------------------

test early-4.1 {a run to the stop time gives its waveform} -body {
    dict size [early::read_run [file join $cases full.txt] 12]
} -result 14

test early-4.2 {a run that stops short fails} -body {
    early::read_run [file join $cases short.txt] 12
} -returnCodes error -match glob -result {*/short.txt ends at 1e-08 s, before the stop time 3.7e-08 s}

test early-4.3 {a waveform without v(q3) fails} -body {
    early::read_run [file join $cases no_q3.txt] 12
} -returnCodes error -match glob -result {*/no_q3.txt has no column v(f3)}

test early-4.4 {a garbled waveform fails} -body {
    early::read_run [file join $cases garbled.txt] 12
} -returnCodes error -match glob -result {*/garbled.txt:3: garbled line, 'O' is not a finite number}

# ------------------------------------------------------------------
# command as signoff runs it
# ------------------------------------------------------------------

proc command {environment args} {
    set folder [file join $::scratch command]
    file mkdir $folder
    set variables [dict merge [dict create \
        SIGNOFF_DIR     $folder \
        SIGNOFF_HEADER  [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $::cases cells.spice] \
        SIGNOFF_VDD     1.08] $environment]
    set assignments {}
    dict for {name value} $variables {
        if {$value ne ""} {
            lappend assignments $name=$value
        }
    }
    set clear [concat {*}[lmap name [dict keys $variables] {list -u $name}]]
    set code [catch {
        exec env {*}$clear {*}$assignments [info nameofexecutable] $::script {*}$args 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output [regexp {=} $output]]
}

test early-5.1 {the command fails without SIGNOFF_HEADER and prints no figure} -body {
    command {SIGNOFF_HEADER ""}
} -result {1 {capture_early: SIGNOFF_HEADER is not set} 0}

test early-5.2 {the command takes no argument} -body {
    command {} --liberty x.lib
} -result {1 {capture_early: usage: capture_early.tcl} 0}

test early-5.3 {the command fails on a supply that is not a number} -body {
    command {SIGNOFF_VDD 1.O8}
} -result {1 {capture_early: SIGNOFF_VDD '1.O8' is not a positive number} 0}

test early-5.4 {the command fails on a netlist without the clock buffer} -body {
    command [list SIGNOFF_NETLIST [file join $here cases capture cells.spice]]
} -match glob -result {1 {capture_early: no .subckt ag_clkbuf_4 in */cells.spice} 0}

file delete -force $scratch
cleanupTests
