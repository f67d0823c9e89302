package require tcltest 2.5
namespace import tcltest::*

test runner-miss-exit-1.1 {passes} -body {
    expr {2 * 2}
} -result 4

test runner-miss-exit-1.2 {fails and is listed} -body {
    expr {2 * 2}
} -result 5

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
