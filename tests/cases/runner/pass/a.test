package require tcltest 2.5
namespace import tcltest::*

test runner-pass-1.1 {imported test command} -body {
    expr {1 + 1}
} -result 2

tcltest::test runner-pass-1.2 {qualified test command} -body {
    string length abc
} -result 3

cleanupTests
