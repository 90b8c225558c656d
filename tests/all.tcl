#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# all.tcl : runs every tcltest file in its own tclsh
# ------------------------------------------------------------------
# tclsh tests/all.tcl ?FOLDER?   (default: this file's folder)

set here  [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

# a run that cannot start counts as one failure
proc refuse {message} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

if {[llength $argv] > 1} {
    refuse "usage: tclsh all.tcl ?folder?"
}
set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $here}]

# a file that hangs is stopped and counted as failed
set limit_seconds 600

set summary_pattern {^(\S+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$}
set skip_pattern    {^\+\+\+\+ (\S+) SKIPPED: (.*)$}

proc show {text} {
    foreach line [split $text \n] {
        puts "    $line"
    }
}

set passed 0
set failed 0

if {![file isdirectory $folder]} {
    refuse "no folder $folder"
}
set files [lsort [glob -nocomplain -types f -directory $folder *.test]]
if {[llength $files] == 0} {
    refuse "no .test file in $folder"
}

foreach path $files {
    set name [file tail $path]

    # run the file
    set code [catch {exec timeout $limit_seconds $tclsh $path -verbose bse 2>@1} output details]
    set crash ""
    if {$code} {
        set status [dict get $details -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS {
                set crash "exit status [lindex $status 2]"
                if {[lindex $status 2] == 124} {
                    set crash "timed out after $limit_seconds s"
                }
            }
            CHILDKILLED { set crash "killed by [lindex $status 2]" }
            default     { set crash "could not run ([string trim $output])" }
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }

    # read its summary
    if {![regexp -line $summary_pattern $output -> - total pass skip fail]} {
        set reason [expr {$crash eq "" ? "no tcltest summary" : "$crash, no tcltest summary"}]
        puts [format "%-24s FAILED  %s" $name $reason]
        show $output
        incr failed
        continue
    }

    # a skipped test is a failed one, named with its constraint
    set problems {}
    set named 0
    foreach {-> test constraint} [regexp -all -inline -line $skip_pattern $output] {
        lappend problems "FAILED  $test skipped ($constraint)"
        incr named
    }
    if {$skip > $named} {
        lappend problems "FAILED  [expr {$skip - $named}] skipped with no SKIPPED line"
    }
    set file_failed [expr {$fail + max($skip, $named)}]

    if {$total == 0} {
        lappend problems "FAILED  no test ran"
        incr file_failed
    }
    if {$crash ne ""} {
        lappend problems "FAILED  $crash after its summary"
        incr file_failed
    }

    incr passed $pass
    incr failed $file_failed
    puts [format "%-24s %4d passed %4d failed" $name $pass $file_failed]
    foreach problem $problems {
        puts "    $problem"
    }
    if {$file_failed > 0} {
        show $output
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
