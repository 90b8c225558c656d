# ------------------------------------------------------------------
# site_lef.test : LEF text and writing of the ag_site site
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tech site_lef.tcl]

# scratch directory
close [file tempfile scratch agtile_site_lef]
file delete $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------
# text and output file
# ------------------------------------------------------------------

test site_lef-1.1 {site text from the template} -body {
    site_lef
} -match glob -result "*\nSITE ag_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 3.360 ;\nEND ag_site\n*"

test site_lef-1.2 {write leaves the LEF and no .part} -setup {
    set output [file join $scratch good ag_site.lef]
} -body {
    write_site_lef $output
    list [expr {[read_text $output] eq [site_lef]}] [file exists $output.part]
} -result {1 0}

# ------------------------------------------------------------------
# garbled site width
# ------------------------------------------------------------------

set saved_width $template::site_width

foreach {label width problem} {
    text abc    {site_lef: site width 'abc' is not a positive length}
    grid 0.4801 {template: 0.4801 um is not on the 0.005 um grid}
} {
    test site_lef-2.$label-1 "site width $width is refused" -setup {
        set template::site_width $width
    } -body {
        site_lef
    } -cleanup {
        set template::site_width $saved_width
    } -returnCodes error -match glob -result $problem

    test site_lef-2.$label-2 "write with site width $width names the output" -setup {
        set template::site_width $width
        set output [file join $scratch $label ag_site.lef]
    } -body {
        write_site_lef $output
    } -cleanup {
        set template::site_width $saved_width
    } -returnCodes error -match glob -result "*/$label/ag_site.lef: $problem"

    test site_lef-2.$label-3 "write with site width $width leaves no file" -setup {
        set template::site_width $width
        set output [file join $scratch $label ag_site.lef]
    } -body {
        list [catch {write_site_lef $output} message] $message \
            [file exists $output] [file exists $output.part]
    } -cleanup {
        set template::site_width $saved_width
    } -match glob -result "1 {*/$label/ag_site.lef: $problem} 0 0"
}

file delete -force $scratch
cleanupTests
