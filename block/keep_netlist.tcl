# ------------------------------------------------------------------
# keep_netlist.tcl : holds the structural netlist as written
# ------------------------------------------------------------------

# Signal nets are dont_touch, so that nothing is buffered. Instances
# and supply nets are left free, because global_connect skips what is
# dont_touch and would leave supply pins open.
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {POWER GROUND}} {
        $net setDoNotTouch true
    }
}

# The library's only buffer is ag_clkbuf_4, which the resizer never
# takes because of its name, so every resizer call stops with RSZ-0022.
# The stages that source this file run without them.
proc repair_design_helper {args} {
    puts "repair_design skipped: the netlist is kept as written"
}

proc repair_timing_helper {args} {
    puts "repair_timing skipped: the netlist is kept as written"
}

# The clock tree is the netlist's own (CLK, ag_clkbuf_4, ag_dpg, PULS).
proc clock_tree_synthesis {args} {
    puts "clock_tree_synthesis skipped: the clock tree is the netlist's own"
}
