package require tcltest 2.5
namespace import tcltest::*

set leaked_variable 1
proc leaked_proc {} {}
namespace eval leaked_namespace {}
set env(RUNNER_LEAKED) 1
cd tests

test runner-leak-1.1 {leaves state behind} -body {
    info exists leaked_variable
} -result 1

cleanupTests
