# ------------------------------------------------------------------
# nothing.test : runner case, a summary with no test in it
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

cleanupTests
