package require tcltest 2.5
namespace import tcltest::*

test runner-exit-2.1 {runs after a file that called exit} -body {
    expr {2 * 2}
} -result 4

cleanupTests
