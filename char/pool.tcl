# ------------------------------------------------------------------
# pool.tcl : runs shell jobs in parallel, one folder each
# ------------------------------------------------------------------

namespace eval pool {
    variable state
}

# number of jobs at once: AGTILE_JOBS, else every core
proc pool::slots {} {
    global env
    if {[info exists env(AGTILE_JOBS)]} {
        set count $env(AGTILE_JOBS)
    } else {
        set count [exec nproc]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "pool: job count '$count' is not a positive integer"
    }
    return $count
}

# Runs each job {name folder command} with the folder as working
# directory and its output in folder/job.out. Every job is run to its
# end; then any job that exited non-zero fails the whole pool.
# Returns a dict of name to wall seconds.
proc pool::run {jobs {slots ""}} {
    variable state
    if {$slots eq ""} {
        set slots [slots]
    }
    array unset state
    set state(queue)   $jobs
    set state(running) 0
    set state(failed)  {}
    set state(seconds) [dict create]

    set names {}
    foreach job $jobs {
        lassign $job name folder command
        if {$name in $names} {
            error "pool: job $name is given twice"
        }
        lappend names $name
        if {![file isdirectory $folder]} {
            error "pool: job $name has no run folder $folder"
        }
    }

    while {[llength $state(queue)] > 0 || $state(running) > 0} {
        while {$state(running) < $slots && [llength $state(queue)] > 0} {
            set state(queue) [lassign $state(queue) job]
            start $job
        }
        vwait pool::state(event)
    }

    if {[llength $state(failed)] > 0} {
        error "pool: [llength $state(failed)] of [llength $jobs] jobs failed:\n[join $state(failed) \n]"
    }
    return $state(seconds)
}

proc pool::start {job} {
    variable state
    lassign $job name folder command
    set script "cd [shell_quote $folder] && ( $command ) > job.out 2>&1"
    set channel [open [list | sh -c $script 2>@1] r]
    fconfigure $channel -blocking 0
    set state(start,$name) [clock milliseconds]
    fileevent $channel readable [list pool::finish $channel $name $folder]
    incr state(running)
}

proc pool::finish {channel name folder} {
    variable state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message details]
    set seconds [expr {([clock milliseconds] - $state(start,$name)) / 1000.0}]
    dict set state(seconds) $name $seconds
    if {$code} {
        set status [lindex [dict get $details -errorcode] end]
        lappend state(failed) "  $name: exit $status, see [file join $folder job.out]"
    }
    incr state(running) -1
    set state(event) $name
}

proc pool::shell_quote {text} {
    return "'[string map {' '\\''} $text]'"
}
