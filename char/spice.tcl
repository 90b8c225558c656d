# ------------------------------------------------------------------
# spice.tcl : corners, ngspice decks and runs, result parsing
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tech files.tcl]

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff agtile.limits.toml]
}

# ------------------------------------------------------------------
# corners from the locked specification
# ------------------------------------------------------------------

# Reads every [[corner]] table of a TOML file into a dict keyed by
# name. Only plain "key = value" lines are taken; anything else inside
# a corner table is an error, so a garbled limits file never yields a
# half-read corner.
proc spice::corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set lines [split [files::read_text $path corners] \n]

    # collect the fields of each corner table, by its first line
    set starts {}
    set number 0
    set in_corner 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {\s*#.*$} $line {}]]
        if {$text eq ""} {
            continue
        }
        if {[string index $text 0] eq "\["} {
            set in_corner [expr {$text eq {[[corner]]}}]
            if {$in_corner} {
                lappend starts $number
                set fields($number) {}
                set start $number
            }
            continue
        }
        if {!$in_corner} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $text -> key value]} {
            error "corners: $path:$number: cannot read '$text'"
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            error "corners: $path:$number: $key has no string or number value"
        }
        lappend fields($start) $key $value
    }

    set corners [dict create]
    foreach start $starts {
        foreach key {name process vdd temp} {
            if {![dict exists $fields($start) $key]} {
                error "corners: $path:$start: corner has no $key"
            }
        }
        set name [dict get $fields($start) name]
        if {[dict exists $corners $name]} {
            error "corners: $path:$start: a second corner named $name"
        }
        dict set corners $name $fields($start)
    }
    if {[dict size $corners] == 0} {
        error "corners: $path holds no \[\[corner\]\]"
    }
    return $corners
}

# library and file name of a corner, as agtile_tt_1p20V_25C
proc spice::library_name {corner} {
    set vdd  [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [dict get $corner temp]
    if {$temp < 0} {
        set temp m[expr {-$temp}]
    }
    return [format {agtile_%s_%sV_%sC} [dict get $corner name] $vdd [format %g $temp]]
}

# ------------------------------------------------------------------
# deck header
# ------------------------------------------------------------------

proc spice::pdk_models {} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
}

# Model section, temperature and supply of a corner. ngspice reads the
# kit's .spiceinit from the run folder, so the OSDI models load there.
proc spice::header {corner} {
    set models [file join [pdk_models] models]
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "header: corner [dict get $corner name] has process '$process'"
    }
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7" \
    ] \n]
}

# ------------------------------------------------------------------
# one ngspice run in its own folder
# ------------------------------------------------------------------

# Writes a deck (NAME.sp) and the kit's .spiceinit into a run folder
# and returns the shell command that runs it in batch mode, its log
# in NAME.log.
proc spice::prepare {folder deck {name run}} {
    files::write_text [file join $folder $name.sp] $deck
    set init [file join [pdk_models] .spiceinit]
    if {![file readable $init]} {
        error "prepare: no kit .spiceinit at $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    return "PDK=ihp-sg13g2 ngspice -b $name.sp > $name.log 2>&1"
}

# ------------------------------------------------------------------
# result lines
# ------------------------------------------------------------------

# A deck reports each measured point as one line
#   result NAME key=value key=value ...
# Every value must be a number. A run whose log holds an ngspice
# error, a failed measure or a garbled result line fails whole.
proc spice::results {log} {
    set rows {}
    foreach line [split $log \n] {
        set text [string trim $line]
        set result [regexp {^result(\s|$)} $text]
        if {[regexp -nocase {(^|\s)(error|failed)([\s:!]|$)} $text] && !$result} {
            error "results: ngspice reported: $text"
        }
        if {!$result} {
            continue
        }
        set fields [lassign $text - name]
        if {$name eq "" || [llength $fields] == 0} {
            error "results: garbled line '$text'"
        }
        set row [dict create name $name]
        foreach field $fields {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> key value]} {
                error "results: garbled field '$field' in '$text'"
            }
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                error "results: $key is '$value', not a finite number, in '$text'"
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "results: the run printed no result line"
    }
    return $rows
}

# the log of a finished run folder
proc spice::log {folder {name run}} {
    set path [file join $folder $name.log]
    if {![file isdirectory $folder]} {
        error "log: no run folder $folder"
    }
    if {![file readable $path]} {
        error "log: no $name.log in $folder"
    }
    return [files::read_text $path log]
}
