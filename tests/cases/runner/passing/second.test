# ------------------------------------------------------------------
# second.test : runner case, one test that passes
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

test second-1.1 {length} -body {
    string length agtile
} -result 6

cleanupTests
