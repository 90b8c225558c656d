# ------------------------------------------------------------------
# first.test : runner case, two tests that pass
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv

test first-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

test first-1.2 {join} -body {
    join {a b} -
} -result a-b

cleanupTests
