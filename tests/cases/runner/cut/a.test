package require tcltest 2.5
namespace import tcltest::*

test runner-cut-1.1 {passes} -body {
    expr {2 * 2}
} -result 4

test runner-cut-1.2 {passes although it is listed} -body {
    expr {2 * 2}
} -result 4

cleanupTests
