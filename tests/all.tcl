#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# all.tcl : runs every tcltest file in its own tclsh
# ------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set files [lsort [glob -nocomplain -directory $here *.test]]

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

if {[llength $files] == 0} {
    puts "no .test file in $here"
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
    if {![regexp -line $summary_pattern $output -> - - pass skip fail]} {
        set reason [expr {$crash eq "" ? "no tcltest summary" : "$crash, no tcltest summary"}]
        puts [format "%-24s FAILED  %s" $name $reason]
        show $output
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    puts [format "%-24s %4d passed %4d failed %4d skipped" $name $pass $fail $skip]

    foreach {-> test constraint} [regexp -all -inline -line $skip_pattern $output] {
        puts "    skipped $test ($constraint)"
    }
    if {$crash ne ""} {
        puts "    FAILED  $crash after its summary"
        incr failed
    }
    if {$fail > 0 || $crash ne ""} {
        show $output
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
