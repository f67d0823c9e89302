package require tcltest 2.5
namespace import tcltest::*

test runner-fail-1.1 {passes} -body {
    expr {2 * 2}
} -result 4

test runner-fail-1.2 {fails} -body {
    expr {2 * 2}
} -result 5

cleanupTests
