package require tcltest 2.5
namespace import tcltest::*

test runner-leak-2.1 {no variable from the file before} -body {
    info exists leaked_variable
} -result 0

test runner-leak-2.2 {no proc or namespace from the file before} -body {
    list [llength [info commands leaked_proc]] [namespace exists leaked_namespace]
} -result {0 0}

test runner-leak-2.3 {working directory and environment as they were} -body {
    list [file tail [pwd]] [info exists env(RUNNER_LEAKED)] [file isfile tests/all.tcl]
} -match glob -result {* 0 1}

cleanupTests
