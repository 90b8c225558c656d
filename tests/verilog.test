# ------------------------------------------------------------------
# verilog.test : Verilog models and specify delays from Liberty
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

# verilog.tcl sets its own ::here, so the test folder is taken after it
source [file join [file dirname [file normalize [info script]]] .. char verilog.tcl]
set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases char]

close [file tempfile scratch agtile_verilog]
file delete $scratch
file mkdir $scratch

proc library {name} {
    return [verilog::cells [liberty::read_library [file join $::cases $name]]]
}

# a copy of a library whose ag_five cell_rise table holds one value
proc flat_rise {library value} {
    dict set library ag_five Y arcs A cell_rise values [lrepeat 5 [lrepeat 5 $value]]
    return $library
}

set models [library models.lib]

# ------------------------------------------------------------------
# specify delays and functions
# ------------------------------------------------------------------

test verilog-1.1 {a 5x5 table gives row 2, column 2} -body {
    verilog::model ag_five [list $models]
} -match glob -result "*\n    (A => Y) = (2.200, 2.250);\n*"

test verilog-1.2 {a 4x4 table gives row 2, column 2, and ! & become ~ &} -body {
    verilog::model ag_four [list $models]
} -result {// ag_four.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_four (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A&B);
  specify
    (A => Y) = (2.200, 2.250);
    (B => Y) = (12.200, 12.250);
  endspecify
endmodule
`endcelldefine
}

test verilog-1.3 {* and + become & and |} -body {
    verilog::expression {!(A*B)+C}
} -result {~(A&B)|C}

test verilog-1.4 {an operator outside the subset fails} -body {
    verilog::expression {A=B}
} -returnCodes error -result {expression: '=' in 'A=B' is not an operator this writer takes}

# ------------------------------------------------------------------
# constants
# ------------------------------------------------------------------

foreach {label function result} {
    one        1        1'b1
    zero       0        1'b0
    not_zero   !0       ~1'b0
    input_and  {A&1}    A&1'b1
    name_digit {A1+B0}  A1|B0
} {
    test verilog-4.$label "the expression of '$function'" -body {
        verilog::expression $function
    } -result $result
}

foreach {label function result} {
    two        2    {expression: '2' in '2' is not a constant 0 or 1}
    ten        10   {expression: '10' in '10' is not a constant 0 or 1}
    empty      {}   {expression: '' names no input and no constant}
    bare_not   !    {expression: '!' names no input and no constant}
} {
    test verilog-4.$label "the expression of '$function' fails" -body {
        verilog::expression $function
    } -returnCodes error -result $result
}

test verilog-4.model {a cell of constant outputs has assigns and no specify block} -body {
    verilog::model ag_tie [list [library tie.lib] [library tie.lib]]
} -result {// ag_tie.v : written by char/verilog.tcl from the agtile Liberty
`timescale 1ns/1ps
`celldefine
module ag_tie (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
}

test verilog-4.arcs {a constant output with an arc fails} -body {
    set library $models
    dict set library ag_five Y function 1
    verilog::model ag_five [list $library]
} -returnCodes error -result {ag_five: Y is the constant 1 and has arcs}

# ------------------------------------------------------------------
# range in every library
# ------------------------------------------------------------------

test verilog-2.1 {a delay at the top of another library's range passes} -body {
    verilog::model ag_five [list $models [flat_rise $models 2.2]]
} -match glob -result "*\n    (A => Y) = (2.200, 2.250);\n*"

test verilog-2.2 {a delay just above another library's range fails} -body {
    verilog::model ag_five [list $models [flat_rise $models 2.199]]
} -returnCodes error -result {ag_five: cell_rise delay 2.200 ns of A to Y lies outside 2.199 to 2.199 ns of a library}

test verilog-2.3 {a delay just below another library's range fails} -body {
    verilog::model ag_five [list $models [flat_rise $models 2.201]]
} -returnCodes error -result {ag_five: cell_rise delay 2.200 ns of A to Y lies outside 2.201 to 2.201 ns of a library}

test verilog-2.4 {a library without the arc fails} -body {
    set other $models
    dict unset other ag_five Y arcs A
    verilog::model ag_five [list $models $other]
} -returnCodes error -result {ag_five: a library has no cell_rise table of A to Y}

# ------------------------------------------------------------------
# files
# ------------------------------------------------------------------

test verilog-3.1 {both libraries give one model a cell} -body {
    set folder [file join $scratch good]
    set written [verilog::write $folder [list [file join $cases models.lib] [file join $cases models.lib]]]
    list [lmap path $written {file tail $path}] [glob -nocomplain -tails -directory $folder *.part]
} -result {{ag_five.v ag_four.v} {}}

test verilog-3.2 {an unclosed group fails} -body {
    verilog::write [file join $scratch unclosed] [list [file join $cases unclosed.lib]]
} -returnCodes error -result {liberty: group library (agtile_unclosed) is never closed}

test verilog-3.3 {a cell missing from the second library fails} -body {
    verilog::write [file join $scratch missing] \
        [list [file join $cases models.lib] [file join $cases models_without_four.lib]]
} -returnCodes error -result {ag_four is missing from a library}

test verilog-3.5 {a failed write leaves no model of an earlier cell} -body {
    set folder [file join $scratch partial]
    catch {verilog::write $folder [list [file join $cases models.lib] [file join $cases models_without_four.lib]]}
    glob -nocomplain -tails -directory $folder *
} -result {}

test verilog-3.4 {a missing Liberty fails} -body {
    verilog::write [file join $scratch absent] [list [file join $cases absent.lib]]
} -returnCodes error -match glob -result {liberty: cannot read */absent.lib}

file delete -force $scratch
cleanupTests
