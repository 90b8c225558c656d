# ------------------------------------------------------------------
# make_shapes.tcl : writes the shape_*.txt probe waves beside it
# ------------------------------------------------------------------

# Run from the project root: tclsh tests/cases/char/saff/make_shapes.tcl
# Each wave is CLK and a probe pulse of straight 100 ps edges, 10 ps
# samples, vdd 1.2 V; times below are in ns.

# piecewise linear level at a time from {time level} corners
proc level {corners t} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$t <= $t1} {
            if {$t <= $t0} { return $v0 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $corners end 1]
}
proc pulse {rise fall peak} {
    list [list [expr {$rise - 0.05}] 0] [list [expr {$rise + 0.05}] $peak] [list [expr {$fall - 0.05}] $peak] [list [expr {$fall + 0.05}] 0]
}
proc write {path clock probe stop} {
    set f [open $path w]
    puts $f " time v(clk) v(f4)"
    for {set i 0} {$i <= round($stop * 100)} {incr i} {
        set t [expr {$i / 100.0}]
        puts $f [format " %.8e %.8e %.8e" [expr {$t * 1e-9}] [level $clock $t] [level $probe $t]]
    }
    close $f
}
set clock {{0 0} {0.95 0} {1.05 1.2} {3.95 1.2} {4.05 0}}
set dir [file dirname [file normalize [info script]]]
write $dir/shape_pulses.txt $clock [concat {{0 0}} [pulse 1.30 1.55 1.2] [pulse 4.30 4.60 1.2]] 6.5
write $dir/shape_swapped.txt $clock [concat {{0 0}} [pulse 1.30 1.60 1.2] [pulse 4.30 4.55 1.2]] 6.5
write $dir/shape_low.txt $clock [concat {{0 0}} [pulse 1.30 1.55 1.128] [pulse 4.30 4.60 1.2]] 6.5
write $dir/shape_open.txt $clock [concat {{0 0}} [pulse 1.30 1.55 1.2] [pulse 4.30 6.47 1.2]] 6.5
write $dir/shape_one_edge.txt {{0 0} {0.95 0} {1.05 1.2}} [concat {{0 0}} [pulse 1.30 1.55 1.2]] 3.0
