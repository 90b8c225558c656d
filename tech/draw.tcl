# ------------------------------------------------------------------
# draw.tcl : Magic painting helpers for template leaf cells
# ------------------------------------------------------------------
# Sourced inside Magic after tech/template.tcl and tech/files.tcl.
# Coordinates are in um.

namespace eval draw {
    variable cell  ""
    variable width 0
    variable ports {}

    # kit rule values used to place contacts
    variable cont      0.16
    variable cont_gap  0.18
    variable cont_encl 0.07

    # Metal1 of a contact column: half width, and reach past its contacts
    variable column_half  0.08
    variable column_reach 0.05
}

proc draw::um {value} {
    return "[format %.3f $value]um"
}

proc draw::rect {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# new cell of the template height, with rails and NWell
proc draw::begin {name cell_width} {
    variable cell
    variable width
    variable ports
    set cell  $name
    set width $cell_width
    set ports {}

    if {[file exists $name.mag]} {
        error "draw: $name.mag exists in [pwd]; draw in an empty folder"
    }
    load $name -silent

    set half [expr {$template::rail_width / 2.0}]
    set top  $template::height
    rect m1 0 [expr {-$half}] $width $half
    rect m1 0 [expr {$top - $half}] $width [expr {$top + $half}]
    lassign [template::nwell $width] x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2
}

# starts of the contacts that fit in lo..hi, centred on the 0.005 um grid
proc draw::spread {type low high} {
    variable cont
    variable cont_gap
    set span  [expr {$high - $low}]
    set count [expr {int(floor(($span + $cont_gap) / ($cont + $cont_gap) + 1e-9))}]
    if {$count < 1} {
        error "draw: no room for a $type contact between $low and $high um"
    }
    set used  [expr {$count * $cont + ($count - 1) * $cont_gap}]
    set first [expr {$low + floor(($span - $used) / 2.0 * 200 + 1e-9) / 200.0}]
    set starts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend starts [expr {$first + $i * ($cont + $cont_gap)}]
    }
    return $starts
}

# a column of square contacts centred on xc; returns the span they fill
proc draw::contact_column {type xc ylo yhi} {
    variable cont
    set half [expr {$cont / 2.0}]
    set starts [spread $type $ylo $yhi]
    foreach y $starts {
        rect $type [expr {$xc - $half}] $y [expr {$xc + $half}] [expr {$y + $cont}]
    }
    return [list [lindex $starts 0] [expr {[lindex $starts end] + $cont}]]
}

# a row of square contacts centred on yc; returns the span they fill
proc draw::contact_row {type yc xlo xhi} {
    variable cont
    set half [expr {$cont / 2.0}]
    set starts [spread $type $xlo $xhi]
    foreach x $starts {
        rect $type $x [expr {$yc - $half}] [expr {$x + $cont}] [expr {$yc + $half}]
    }
    return [list [lindex $starts 0] [expr {[lindex $starts end] + $cont}]]
}

# nMOS source contacts from low to high, strapped down to the VSS rail
proc draw::vss_column {xc low high} {
    variable column_half
    variable column_reach
    lassign [contact_column ndc $xc $low $high] - top
    rect m1 [expr {$xc - $column_half}] 0.0 [expr {$xc + $column_half}] [expr {$top + $column_reach}]
}

# pMOS source contacts from low to high, strapped up to the VDD rail
proc draw::vdd_column {xc low high} {
    variable column_half
    variable column_reach
    lassign [contact_column pdc $xc $low $high] bottom
    rect m1 [expr {$xc - $column_half}] [expr {$bottom - $column_reach}] [expr {$xc + $column_half}] $template::height
}

# nMOS and pMOS drain contacts joined on Metal1 across the gap
proc draw::drain_column {xc n_low n_high p_low p_high} {
    variable column_half
    variable column_reach
    lassign [contact_column ndc $xc $n_low $n_high] bottom
    lassign [contact_column pdc $xc $p_low $p_high] - top
    rect m1 [expr {$xc - $column_half}] [expr {$bottom - $column_reach}] \
        [expr {$xc + $column_half}] [expr {$top + $column_reach}]
}

# a poly contact with its poly landing and a Metal1 cover
proc draw::poly_contact {xc yc} {
    variable cont
    variable cont_encl
    set half [expr {$cont / 2.0}]
    set pad  [expr {$half + $cont_encl}]
    rect poly [expr {$xc - $pad}] [expr {$yc - $pad}] [expr {$xc + $pad}] [expr {$yc + $pad}]
    rect pc [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# input at the left edge: gate contact on track 4 under a Metal1 pin
# over tracks 3 and 4, joined to the gate whose right edge is gate_x2
proc draw::left_input {name gate_x2} {
    set y [template::track_y $template::gate_track]
    rect poly $template::keepout_activ [expr {$y - 0.15}] $gate_x2 [expr {$y + 0.15}]
    poly_contact 0.255 $y
    rect m1 0.13 [expr {$y - 0.57}] 0.35 [expr {$y + 0.15}]
    pin $name 0.13 [expr {$y - 0.57}] 0.35 [expr {$y + 0.15}] input signal
}

# a labelled port on Metal1
proc draw::pin {name x1 y1 x2 y2 class use} {
    variable ports
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m1
    lappend ports $name
    port make [llength $ports]
    port $name class $class
    port $name use $use
}

# supply ports on the rails
proc draw::rail_pins {} {
    variable width
    set half [expr {$template::rail_width / 2.0}]
    set top  $template::height
    pin VDD 0 [expr {$top - $half}] $width [expr {$top + $half}] inout power
    pin VSS 0 [expr {-$half}] $width $half inout ground
}

# the tap is a WELLTAP, the filler a SPACER
proc draw::lef_class {cell} {
    if {$cell eq $template::tap_cell} {
        return "CORE WELLTAP"
    }
    if {$cell eq $template::fill_cell} {
        return "CORE SPACER"
    }
    return CORE
}

# LEF properties, save into FOLDER, and put back the pSD band that
# Magic drops
proc draw::finish {folder} {
    variable cell
    variable width
    set path      $folder/$cell.mag
    set generator layout/draw/$cell.tcl
    set lef_class [lef_class $cell]
    property FIXED_BBOX  "0 0 [format %.3f $width] [format %.3f $template::height]"
    property LEFclass    $lef_class
    property LEFsite     $template::site_name
    property LEFsymmetry "X Y"
    property generator  $generator
    property MASKHINTS_PSD "0 0 0 0"

    # Magic saves into the run folder; the layout is replaced only once
    # the band is restored
    save $cell
    set lines [saved_lines $cell]
    set band  [file_band $cell $lines [template::cell_band $cell $width]]
    set lines [lmap line $lines {
        if {[string match "string MASKHINTS_PSD*" $line]} {
            set line "string MASKHINTS_PSD $band"
        }
        set line
    }]
    if {[lsearch -glob $lines "string MASKHINTS_PSD *"] < 0} {
        error "draw: Magic wrote no MASKHINTS_PSD line for $cell"
    }
    files::write_text $path [join $lines \n]\n
}

# lines of a cell that Magic saved in the run folder, timestamp cleared
proc draw::saved_lines {name} {
    set text [files::read_text $name.mag draw]
    return [lmap line [split [string trimright $text \n] \n] {
        if {[string match "timestamp *" $line]} {
            set line "timestamp 0"
        }
        set line
    }]
}

# The band in the units of the saved file. Magic writes a cell on the
# 0.01 um grid when nothing in it needs 0.005 um, with no magscale line.
proc draw::file_band {cell lines band} {
    foreach value $band {
        if {![string is entier -strict $value]} {
            error "draw: $cell has band value '$value', not a whole number of units"
        }
    }
    set scales [lsearch -all -inline -glob $lines "magscale *"]
    if {$scales eq {}} {
        return [lmap value $band {
            if {$value % 2} {
                error "draw: $cell is saved in 0.01 um units and its band value $value is not"
            }
            expr {$value / 2}
        }]
    }
    if {$scales ne {{magscale 1 2}}} {
        error "draw: $cell has [join $scales {, }], not magscale 1 2"
    }
    return $band
}

# properties, save into FOLDER/arrays, and name the leaf cells of
# FOLDER by a path relative to the array's folder, as Magic writes the
# absolute one
proc draw::finish_array {folder name width height} {
    set path $folder/arrays/$name.mag
    property FIXED_BBOX "0 0 [format %.3f $width] [format %.3f $height]"
    property LEFclass   BLOCK
    property generator  layout/arrays/$name.tcl
    save $name

    set leaf_folder [file normalize $folder]
    set lines [lmap line [saved_lines $name] {
        if {[string match "use *" $line]} {
            set words [regexp -inline -all {\S+} $line]
            if {[llength $words] == 4} {
                if {[file normalize [lindex $words 3]] ne $leaf_folder} {
                    error "draw: $name uses [lindex $words 1] from [lindex $words 3], not $folder"
                }
                set words [lrange $words 0 2]
            }
            set line "[join $words { }] .."
        }
        set line
    }]
    files::write_text $path [join $lines \n]\n
}
