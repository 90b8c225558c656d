# ------------------------------------------------------------------
# draw_cell.tcl : runs one cell's drawing script inside Magic
# ------------------------------------------------------------------
# Magic is started in an empty folder; AGTILE_ROOT and AGTILE_NAME name
# the project and the cell, and AGTILE_LAYOUT the folder the .mag goes to.

set root   $env(AGTILE_ROOT)
set cell   $env(AGTILE_NAME)
set layout [file normalize $env(AGTILE_LAYOUT)]
source $root/tech/template.tcl
source $root/tech/files.tcl
source $root/tech/draw.tcl

if {[catch {source $root/layout/draw/$cell.tcl} message]} {
    puts stderr "draw_cell: $cell: $message"
    exit 1
}
quit -noprompt
