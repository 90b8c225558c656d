# ------------------------------------------------------------------
# files.tcl : whole-file reads and writes through a part file
# ------------------------------------------------------------------

namespace eval files {}

proc files::read_text {path {caller files}} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "$caller: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The text goes to PATH.part first and is renamed at the end, so a
# failed write leaves neither the file nor the part behind.
proc files::write_text {path text} {
    file mkdir [file dirname $path]
    set part $path.part
    if {[catch {
        set handle [open $part w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $part $path
    } message]} {
        catch {close $handle}
        file delete -force $part
        error "$path: $message"
    }
}
