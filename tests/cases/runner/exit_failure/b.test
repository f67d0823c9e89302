package require tcltest 2.5
namespace import tcltest::*

test runner-exit-failure-2.1 {runs after a file that exited with status 1} -body {
    expr {2 * 2}
} -result 4

cleanupTests
