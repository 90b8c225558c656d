# ------------------------------------------------------------------
# quiet.test : runner case, prints no tcltest summary
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

test quiet-1.1 {passes, but the file never calls cleanupTests} -body {
    expr {1 + 1}
} -result 2
