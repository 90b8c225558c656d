# ------------------------------------------------------------------
# views.tcl : streams and abstracts leaf cells inside Magic
# ------------------------------------------------------------------
# AGTILE_ROOT names the project, AGTILE_CELLS the cells and
# AGTILE_VIEWS the views (gds, lef) to write under build/.

set root  $env(AGTILE_ROOT)
set cells $env(AGTILE_CELLS)
set views $env(AGTILE_VIEWS)

proc fail {message} {
    puts stderr "views: $message"
    exit 1
}

# write to a part file first, so a failed run leaves no view behind
proc write_view {kind cell source path} {
    file delete -force $path
    set part $path.part
    switch -- $kind {
        gds {
            gds write $part
        }
        lef {
            lef write $part
        }
    }
    if {![file exists $part] || [file size $part] == 0} {
        file delete -force $part
        fail "$cell: Magic wrote no $kind view"
    }
    if {$kind eq "lef"} {
        set handle [open $part r]
        set text [read $handle]
        close $handle
        set handle [open $part w]
        puts $handle "# $cell.lef : written by tech/views.tcl (Magic lef write) from $source"
        puts -nonewline $handle $text
        close $handle
    }
    file rename -force $part $path
}

file mkdir $root/build/gds $root/build/lef
foreach cell $cells {
    set mag $root/layout/$cell.mag
    set out $root/build
    if {![file exists $mag]} {
        set mag $root/layout/arrays/$cell.mag
        set out $root/build/arrays
    }
    if {![file exists $mag]} {
        fail "$cell: neither layout/$cell.mag nor layout/arrays/$cell.mag exists"
    }
    if {[catch {load $mag -silent} message]} {
        fail "$mag: $message"
    }
    if {[lindex [cellname list self] 0] ne $cell} {
        fail "$mag holds [cellname list self], not $cell"
    }
    foreach view $views {
        file mkdir $out/$view
        write_view $view $cell [string range $mag [string length $root/] end] $out/$view/$cell.$view
    }
}
quit -noprompt
