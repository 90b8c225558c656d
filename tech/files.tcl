# ------------------------------------------------------------------
# files.tcl : whole-file reads and writes through a part file
# ------------------------------------------------------------------

namespace eval files {}

proc files::read_text {path {caller files} {encoding ""}} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "$caller: cannot read $path"
    }
    set handle [open $path r]
    if {$encoding ne ""} {
        fconfigure $handle -encoding $encoding
    }
    set text [read $handle]
    close $handle
    return $text
}

# The text goes to PATH.part first and is renamed at the end, so a
# failed write leaves neither the file nor the part behind. Both take
# an encoding, else the system's.
proc files::write_text {path text {encoding ""}} {
    file mkdir [file dirname $path]
    set part $path.part
    if {[catch {
        set handle [open $part w]
        if {$encoding ne ""} {
            fconfigure $handle -encoding $encoding
        }
        puts -nonewline $handle $text
        close $handle
        file rename -force $part $path
    } message]} {
        catch {close $handle}
        file delete -force $part
        error "$path: $message"
    }
}
