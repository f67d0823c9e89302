package require tcltest 2.5
namespace import tcltest::*

test runner-exit-1.1 {passes before the file exits} -body {
    expr {2 * 2}
} -result 4

cleanupTests
exit 0
