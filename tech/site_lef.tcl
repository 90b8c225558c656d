#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# site_lef.tcl : writes the ag_site LEF from the template
# ------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] template.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

proc site_lef {} {
    foreach name {site_name site_width height} {
        set value [set template::$name]
        if {$value eq ""} {
            error "site_lef: template has no $name"
        }
    }
    if {![string is double -strict $template::site_width] || $template::site_width <= 0} {
        error "site_lef: site width '$template::site_width' is not a positive length"
    }
    if {![string is double -strict $template::height] || $template::height <= 0} {
        error "site_lef: cell height '$template::height' is not a positive length"
    }
    template::units $template::site_width
    template::units $template::height

    set lines {}
    lappend lines "# $template::site_name.lef : written by tech/site_lef.tcl from tech/template.tcl"
    lappend lines "VERSION 5.7 ;"
    lappend lines "BUSBITCHARS \"\[\]\" ;"
    lappend lines "DIVIDERCHAR \"/\" ;"
    lappend lines ""
    lappend lines "SITE $template::site_name"
    lappend lines "  CLASS CORE ;"
    lappend lines "  SYMMETRY Y ;"
    lappend lines [format "  SIZE %.3f BY %.3f ;" $template::site_width $template::height]
    lappend lines "END $template::site_name"
    lappend lines ""
    lappend lines "END LIBRARY"
    return [join $lines \n]\n
}

proc write_site_lef {path} {
    if {[catch {site_lef} text]} {
        error "$path: $text"
    }
    if {[file isdirectory $path]} {
        error "$path: is a folder, not a LEF file"
    }
    files::write_text $path $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: site_lef.tcl OUTPUT.lef"
        exit 2
    }
    if {[catch {write_site_lef [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
