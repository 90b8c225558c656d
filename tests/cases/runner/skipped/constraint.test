# ------------------------------------------------------------------
# constraint.test : runner case, one test under a false constraint
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

testConstraint notOnThisMachine 0

test constraint-1.1 {needs a machine this is not} -constraints notOnThisMachine -body {
    expr {1 + 1}
} -result 2

cleanupTests
