# ------------------------------------------------------------------
# wrong.test : runner case, one test passes and one fails
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

test wrong-1.1 {right sum} -body {
    expr {2 + 3}
} -result 5

test wrong-1.2 {wrong sum} -body {
    expr {2 + 3}
} -result 6

cleanupTests
