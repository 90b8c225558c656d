# ------------------------------------------------------------------
# draw_array.tcl : runs one array's drawing script inside Magic
# ------------------------------------------------------------------
# Magic is started in an empty folder; AGTILE_ROOT and AGTILE_NAME
# name the project and the array. AGTILE_LAYOUT is the folder of the
# leaf cells, and the array goes to its arrays/.

set root   $env(AGTILE_ROOT)
set array  $env(AGTILE_NAME)
set layout [file normalize $env(AGTILE_LAYOUT)]
source $root/tech/template.tcl
source $root/tech/files.tcl
source $root/tech/draw.tcl

addpath $layout
load $array -silent
if {[catch {source $root/layout/arrays/$array.tcl} message]} {
    puts stderr "draw_array: $array: $message"
    exit 1
}
quit -noprompt
