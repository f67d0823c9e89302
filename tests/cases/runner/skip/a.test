package require tcltest 2.5
namespace import tcltest::*

test runner-skip-1.1 {passes} -body {
    expr {2 * 2}
} -result 4

test runner-skip-1.2 {skipped by a constraint that is not set} -constraints nokit -body {
    expr {2 * 2}
} -result 4

cleanupTests
