# ------------------------------------------------------------------
# device_leakage.test : lv MOS off current bench and its table
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set bench [file join $here .. bench device_leakage.tcl]
source $bench

set corners [spice::corners]

# scratch directory
close [file tempfile scratch agtile_device_leakage]
file delete $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A run folder per corner holding a log from tests/cases as run.log.
# The logs are kept as .txt because *.log is ignored by git.
proc crafted {label logs} {
    global cases scratch
    set run [file join $scratch $label]
    foreach {corner case} $logs {
        file mkdir [file join $run $corner]
        file copy -force [file join $cases device_leakage_$case.txt] [file join $run $corner run.log]
    }
    return $run
}

# the rows of a written table, as {device length current current}
proc table_rows {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string match "sg13_lv_*" $line]} {
            lappend rows $line
        }
    }
    return $rows
}

# ------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------

test device_leakage-1.1 {deck of each corner keeps the title first and holds the corner header} -body {
    lmap name [dict keys $corners] {
        set text [device_leakage::deck [dict get $corners $name]]
        list $name [lindex [split $text \n] 0] \
            [expr {[string first \n[spice::header [dict get $corners $name]]\n $text] > 0}]
    }
} -result {{tt {* sg13_lv_nmos and sg13_lv_pmos off current per um of width} 1} {ss {* sg13_lv_nmos and sg13_lv_pmos off current per um of width} 1}}

# ------------------------------------------------------------------
# bench run at both corners
# ------------------------------------------------------------------

set run    [file join $scratch bench run]
set output [file join $scratch bench device_leakage.txt]

test device_leakage-2.1 {bench runs at both corners and writes its table} -body {
    set message [exec [info nameofexecutable] $bench $output $run]
    set measured [dict create]
    foreach name [dict keys $corners] {
        dict set measured $name [device_leakage::currents [file join $run $name]]
    }
    list [string match "device_leakage: 2 runs in * s; wrote $output" $message] \
        [lindex [split [read_text $output] \n] 0] [file exists $output.part]
} -result {1 {# written by bench/device_leakage.tcl from bench/device_leakage.sp} 0}

test device_leakage-2.2 {all six rows are positive at both corners} -body {
    set rows [table_rows $output]
    set positive 0
    foreach row $rows {
        lassign $row device length typical slow
        if {$typical > 0 && $slow > 0} {
            incr positive
        }
    }
    list [llength $rows] $positive
} -result {6 6}

test device_leakage-2.3 {bench without the kit exits non-zero and writes no table} -setup {
    set broken [file join $scratch nokit_table.txt]
} -body {
    set code [catch {exec env PDK_ROOT=[file join $scratch nokit] \
                         [info nameofexecutable] $bench $broken [file join $scratch nokit_run]} message details]
    list $code [lreplace [dict get $details -errorcode] 1 1] [file exists $broken] \
        [string match "*no kit .spiceinit at*" $message]
} -result {1 {CHILDSTATUS 1} 0 1}

# ------------------------------------------------------------------
# second simulation, two devices in parallel
# ------------------------------------------------------------------

# A separate deck senses the current at the drain supply of two 1 um
# devices in parallel. It must carry twice the bench's per-um value,
# which catches a wrong division by width, a misplaced sense source or
# swapped devices. One 2 um device is not used because the per-um
# current of this nMOS rises with W (about 1.23 times from 1 to 2 um
# at tt).
test device_leakage-3.1 {two 1 um nMOS at L = 0.13 um, tt, carry twice the current per um} -body {
    set corner [dict get $corners tt]
    set deck [join [list \
        "* sg13_lv_nmos off current of two devices in parallel" \
        [spice::header $corner] \
        "vdrain drain 0 {vdd}" \
        "xfirst drain 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1" \
        "xsecond drain 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let off = -i(vdrain)" \
        "echo \"result pair off_a=\$&off\"" \
        ".endc" \
        ".end"] \n]\n
    set folder [file join $scratch pair]
    pool::run [list [list pair $folder [spice::prepare $folder $deck]]] 1
    set rows [spice::results [spice::log $folder]]
    set pair [dict get [lindex $rows 0] off_a]
    set ratio [expr {$pair / (2 * [dict get $measured tt {sg13_lv_nmos 0.13}])}]
    expr {abs($ratio - 1) <= 0.25 ? "within 25 %" : "ratio $ratio"}
} -result {within 25 %}

# ------------------------------------------------------------------
# length ordering at tt
# ------------------------------------------------------------------

test device_leakage-4.1 {nMOS leaks more per um at L = 0.5 um than at 0.13 um} -body {
    expr {[dict get $measured tt {sg13_lv_nmos 0.5}] > [dict get $measured tt {sg13_lv_nmos 0.13}]}
} -result 1

test device_leakage-4.2 {pMOS leaks less per um at L = 0.5 um than at 0.13 um} -body {
    expr {[dict get $measured tt {sg13_lv_pmos 0.5}] < [dict get $measured tt {sg13_lv_pmos 0.13}]}
} -result 1

# ------------------------------------------------------------------
# crafted logs
# ------------------------------------------------------------------

test device_leakage-5.1 {good logs at both corners give the table} -body {
    set table [file join $scratch good device_leakage.txt]
    device_leakage::report $corners [crafted good {tt good ss good}] $table
    lrange [table_rows $table] 0 1
} -result {{sg13_lv_nmos     0.13         23.9         23.9} {sg13_lv_nmos     0.50          219          219}}

foreach {label corner case problem} {
    garbled    tt garbled    {*/tt: results: garbled field 'off_a_per_um' in*}
    not_number tt not_number {*off_a_per_um is '2.19118E-1O', not a finite number*}
    missing    ss missing    {*/ss: no result for sg13_lv_pmos at L = 1.0 um}
    failed     tt failed     {*ngspice reported: Error: RHS "i(vn050) / width_um" invalid}
    zero       tt zero       {*/tt: sg13_lv_nmos at L = 1.0 um has off current 0 A, not a positive finite number}
    on         ss on         {*/ss: sg13_lv_pmos at L = 0.13 um has off current 3.21877E-04 A per um, over 1e-7, so it is not off}
} {
    set other [expr {$corner eq "tt" ? "ss" : "tt"}]

    test device_leakage-5.$label-1 "$case log at $corner fails" -body {
        device_leakage::report $corners [crafted $label [list $corner $case $other good]] \
            [file join $scratch $label device_leakage.txt]
    } -returnCodes error -match glob -result $problem

    test device_leakage-5.$label-2 "$case log at $corner removes an older table and leaves no .part" -setup {
        set table [file join $scratch $label device_leakage.txt]
        set handle [open $table w]
        puts $handle "older table"
        close $handle
    } -body {
        list [catch {device_leakage::report $corners [crafted $label [list $corner $case $other good]] $table}] \
            [file exists $table] [file exists $table.part]
    } -result {1 0 0}
}

# ------------------------------------------------------------------
# missing run folder
# ------------------------------------------------------------------

test device_leakage-6.1 {missing run folder of a corner fails} -body {
    device_leakage::report $corners [crafted no_ss {tt good}] [file join $scratch no_ss device_leakage.txt]
} -returnCodes error -match glob -result {log: no run folder */no_ss/ss}

test device_leakage-6.2 {missing run folder writes no table} -body {
    set table [file join $scratch no_ss device_leakage.txt]
    list [catch {device_leakage::report $corners [crafted no_ss {tt good}] $table}] \
        [file exists $table] [file exists $table.part]
} -result {1 0 0}

file delete -force $scratch
cleanupTests
