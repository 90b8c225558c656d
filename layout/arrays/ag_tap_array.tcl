# ------------------------------------------------------------------
# ag_tap_array.tcl : draws the tap junction array from leaf cells
# ------------------------------------------------------------------

source [file join $root tech array_plan.tcl]
source [file join $root layout arrays ag_tap_array.rows.tcl]

# the junctions the array is for, before anything is drawn
set offsets [array_plan::check $rows $layout]

# place every row
foreach row $rows {
    lassign $row index orientation cells
    set y [expr {$index * $template::height}]
    set site 0
    set position 0
    foreach cell $cells {
        set x [expr {$site * $template::site_width}]
        box values [draw::um $x] [draw::um $y] [draw::um $x] [draw::um $y]
        if {$orientation eq "flipped"} {
            getcell $cell v
        } else {
            getcell $cell
        }
        identify r${index}_$position
        incr position
        incr site [array_plan::leaf_sites $layout $cell]
    }
}

set sites [lindex [array_plan::taps $rows $layout] 0 0]
set width [expr {$sites * $template::site_width}]
set height [expr {[llength $rows] * $template::height}]

# supply labels on every rail piece, in the top cell
for {set k 0} {$k <= [llength $rows]} {incr k} {
    set y [expr {$k * $template::height}]
    set half [expr {$template::rail_width / 2.0}]
    set rail [expr {$k % 2 ? "VDD" : "VSS"}]
    set port [expr {$k % 2 ? 1 : 2}]
    set use  [expr {$k % 2 ? "power" : "ground"}]
    draw::rect m1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    label $rail c m1
    port make $port
    port $rail class inout
    port $rail use $use
}

draw::finish_array $layout $name $width $height
puts "$name: [format %.2f $width] x [format %.2f $height] um, tap offsets [lsort -integer $offsets] sites"
