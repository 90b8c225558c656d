# ------------------------------------------------------------------
# pattern.test : runner case, a test left out by a -skip pattern
# ------------------------------------------------------------------
# tcltest counts a test left out by -skip or -match as skipped but
# prints no SKIPPED line for it.

package require tcltest 2
namespace import tcltest::*
tcltest::configure {*}$argv -skip pattern-1.2

test pattern-1.1 {runs} -body {
    expr {2 + 3}
} -result 5

test pattern-1.2 {left out by the pattern} -body {
    expr {2 + 3}
} -result 5

cleanupTests
