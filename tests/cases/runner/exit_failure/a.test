package require tcltest 2.5
namespace import tcltest::*

test runner-exit-failure-1.1 {passes before the file exits} -body {
    expr {2 * 2}
} -result 4

cleanupTests
exit 1

test runner-exit-failure-1.2 {never runs} -body {
    expr {2 * 2}
} -result 4
