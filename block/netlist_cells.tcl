#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# netlist_cells.tcl : checks the block instantiates every row cell
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tech files.tcl]

namespace eval netlist_cells {
    variable declarations {
        input output inout wire reg tri supply0 supply1 wand wor
        parameter localparam assign genvar integer
    }
}

# ------------------------------------------------------------------
# signoff configuration
# ------------------------------------------------------------------

# The [library] table's cells array, which may span several lines.
proc netlist_cells::library_cells {toml} {
    set text [files::read_text $toml netlist_cells]
    set table ""
    set body {}
    foreach line [split $text \n] {
        set bare [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?\s*([^\]]+?)\s*\]\]?$} $bare -> name]} {
            set table $name
            continue
        }
        if {$table eq "library"} {
            lappend body $bare
        }
    }
    set body [join $body \n]
    if {![regexp {(?:^|\n)cells\s*=\s*\[([^\]]*)\]} $body -> array]} {
        error "$toml: \[library\] has no cells array"
    }
    set cells {}
    foreach item [split $array ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([A-Za-z_][A-Za-z0-9_]*)"$} $item -> cell]} {
            error "$toml: cells entry '$item' is not a quoted cell name"
        }
        lappend cells $cell
    }
    if {[llength $cells] == 0} {
        error "$toml: \[library\] cells is empty"
    }
    return $cells
}

# ------------------------------------------------------------------
# structural netlist
# ------------------------------------------------------------------

# Named port connections of one instance, split at top-level commas.
# Anything else (positional ports, stray words, unbalanced brackets)
# is refused, so that a lost semicolon cannot hide the next instance.
proc netlist_cells::connections {text} {
    set items {}
    set depth 0
    set item ""
    foreach char [split $text ""] {
        switch -- $char {
            ( - \{ { incr depth }
            ) - \} { incr depth -1 }
        }
        if {$depth < 0} {
            error "unbalanced brackets"
        }
        if {$char eq "," && $depth == 0} {
            lappend items [string trim $item]
            set item ""
        } else {
            append item $char
        }
    }
    if {$depth != 0} {
        error "unbalanced brackets"
    }
    if {[string trim $item] ne "" || [llength $items] > 0} {
        lappend items [string trim $item]
    }
    foreach item $items {
        if {![regexp {^\.[A-Za-z_][A-Za-z0-9_$]* ?\([^()]*\)$} $item]} {
            error "'$item' is not a named port connection"
        }
    }
    return $items
}

# Master of every instance in the module, in the order written.
proc netlist_cells::instances {verilog module} {
    variable declarations
    set text [files::read_text $verilog netlist_cells]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text

    set pattern [format {\mmodule\s+%s\M(.*?)\mendmodule\M} $module]
    if {![regexp $pattern $text -> body]} {
        error "$verilog: no module $module ending in endmodule"
    }

    set statements [split $body ";"]
    if {[string trim [lindex $statements end]] ne ""} {
        error "$verilog: '[string trim [lindex $statements end]]' has no closing ;"
    }
    set masters {}
    foreach statement [lrange $statements 1 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} {
            continue
        }
        set word [lindex [split $statement " ("] 0]
        if {$word in $declarations} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_$]*) (?:#\(.*\) )?([A-Za-z_][A-Za-z0-9_$]*|\\\S+) ?\((.*)\)$} \
                $statement -> master name connections]} {
            error "$verilog: cannot read '$statement' in module $module"
        }
        if {[catch {connections $connections} problem]} {
            error "$verilog: instance $name of module $module: $problem"
        }
        lappend masters $master
    }
    if {[llength $masters] == 0} {
        error "$verilog: module $module has no instance"
    }
    return $masters
}

# The row cells, each with its instance count. Any row cell with no
# instance is an error naming every one that is missing.
proc netlist_cells::check {toml verilog {module agtile_block}} {
    set cells [library_cells $toml]
    set masters [instances $verilog $module]
    set counts {}
    set missing {}
    foreach cell $cells {
        set count [llength [lsearch -all -exact $masters $cell]]
        if {$count == 0} {
            lappend missing $cell
        }
        lappend counts $cell $count
    }
    if {[llength $missing] > 0} {
        error "$verilog: module $module has no instance of [join $missing {, }]"
    }
    return $counts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: netlist_cells.tcl CONFIG.toml NETLIST.v ?MODULE?"
        exit 2
    }
    if {[catch {netlist_cells::check {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    foreach {cell count} $result {
        puts [format "%-14s %d" $cell $count]
    }
}
