package require tcltest 2.5
namespace import tcltest::*

test runner-miss-unlisted-1.1 {fails and is listed} -body {
    expr {2 * 2}
} -result 5

test runner-miss-unlisted-1.2 {fails and is not listed} -body {
    expr {2 * 2}
} -result 6

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
