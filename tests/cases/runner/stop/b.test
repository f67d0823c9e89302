package require tcltest 2.5
namespace import tcltest::*

test runner-stop-2.1 {runs after a file that stopped} -body {
    expr {2 * 2}
} -result 4

cleanupTests
