# ------------------------------------------------------------------
# runner.test : the tcltest runner on its own case folders
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set runner [file join $here all.tcl]
set cases  [file join $here cases runner]

# exit code and output of the runner on one folder
proc run_on {args} {
    set code [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

proc closing {output} {
    lindex [split $output \n] end
}

# ------------------------------------------------------------------
# folders that pass
# ------------------------------------------------------------------

test runner-1.1 {a folder whose tests all pass exits zero} -body {
    lassign [run_on [file join $cases passing]] code output
    list $code [closing $output]
} -result {0 {3 passed, 0 failed}}

test runner-1.2 {each file has its line} -body {
    lassign [run_on [file join $cases passing]] code output
    regexp -all -line {^(first|second)\.test +\d+ passed +0 failed$} $output
} -result 2

test runner-1.3 {a failing test fails the run and is counted} -body {
    lassign [run_on [file join $cases failing]] code output
    list $code [closing $output]
} -result {1 {1 passed, 1 failed}}

# ------------------------------------------------------------------
# skipped tests
# ------------------------------------------------------------------

test runner-2.1 {a test under a false constraint fails the run} -body {
    lassign [run_on [file join $cases skipped]] code output
    list $code [closing $output]
} -result {1 {0 passed, 1 failed}}

test runner-2.2 {the skipped test is named with its constraint} -body {
    lassign [run_on [file join $cases skipped]] code output
    regexp -line {^    FAILED  constraint-1\.1 skipped \(notOnThisMachine\)$} $output
} -result 1

test runner-2.3 {a test left out by -skip, with no SKIPPED line, fails} -body {
    lassign [run_on [file join $cases unnamed_skip]] code output
    list $code [closing $output] \
        [regexp -line {^    FAILED  1 skipped with no SKIPPED line$} $output]
} -result {1 {1 passed, 1 failed} 1}

# ------------------------------------------------------------------
# files and folders that give no count
# ------------------------------------------------------------------

test runner-3.1 {a file that prints no tcltest summary fails} -body {
    lassign [run_on [file join $cases no_summary]] code output
    list $code [closing $output] \
        [regexp -line {^quiet\.test +FAILED  no tcltest summary$} $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-3.2 {a summary of no test fails} -body {
    lassign [run_on [file join $cases no_test_ran]] code output
    list $code [closing $output] [regexp -line {^    FAILED  no test ran$} $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-3.3 {an empty folder fails} -setup {
    set empty [makeDirectory runner_empty]
} -body {
    lassign [run_on $empty] code output
    list $code [closing $output]
} -cleanup {
    removeDirectory runner_empty
} -result {1 {0 passed, 1 failed}}

test runner-3.4 {a folder with a test script but no .test file fails} -body {
    lassign [run_on [file join $cases no_tests]] code output
    list $code [closing $output]
} -result {1 {0 passed, 1 failed}}

test runner-3.5 {a missing folder fails} -body {
    lassign [run_on [file join $cases no_such_folder]] code output
    list $code [closing $output]
} -result {1 {0 passed, 1 failed}}

test runner-3.6 {two folders are refused} -body {
    lassign [run_on [file join $cases passing] [file join $cases passing]] code output
    list $code [closing $output]
} -result {1 {0 passed, 1 failed}}

cleanupTests
