# ------------------------------------------------------------------
# passing.tcl : runner case, a test file without the .test suffix
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

test passing-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

cleanupTests
