package require tcltest 2.5
namespace import tcltest::*

set cases tests/cases/runner

# Runs the runner in a child tclsh on one folder of case files and returns
# its exit status, its last line and its lines on failures and listed misses.
proc runner {folder misses} {
    set status 0
    if {[catch {exec tclsh tests/all.tcl -tests $folder -misses $misses 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner did not run: $output"
        }
        set status [lindex $code 2]
        set output [string trimright [string map {"child process exited abnormally" ""} $output]]
    }
    set lines [split [string trimright $output] \n]
    set notes [lsearch -all -inline -regexp $lines {^(FAILED |listed miss |\d+ listed misses:)}]
    return [list $status [lindex $lines end] {*}$notes]
}

# counts and status

test runner-1.1 {cases that pass give exit status 0} -body {
    runner $cases/pass $cases/pass/misses
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a case that fails gives exit status 1 and its name} -body {
    runner $cases/fail $cases/fail/misses
} -result {1 {1 passed, 1 failed} {FAILED runner-fail-1.2 failed (tests/cases/runner/fail/a.test)}}

test runner-1.3 {a listed miss is counted apart and gives exit status 0} -body {
    runner $cases/miss $cases/miss/misses
} -result {0 {1 passed, 0 failed} {listed miss runner-miss-1.2 (tests/cases/runner/miss/a.test): the expected result is wrong on purpose} {1 listed misses: runner-miss-1.2}}

test runner-1.4 {the last line is the only count line} -body {
    set output [lindex [list [catch {exec tclsh tests/all.tcl -tests $cases/miss -misses $cases/miss/misses} text] $text] 1]
    regexp -all -line {^\d+ passed, \d+ failed$} $output
} -result 1

test runner-1.5 {a listed miss that passes is an error} -body {
    runner $cases/cut $cases/cut/misses
} -result {1 {1 passed, 1 failed} {FAILED runner-cut-1.2 passes but is listed in tests/cases/runner/cut/misses: cut it from the list}}

test runner-1.6 {a skipped case is a failure} -body {
    runner $cases/skip $cases/skip/misses
} -result {1 {1 passed, 1 failed} {FAILED runner-skip-1.2 was skipped (tests/cases/runner/skip/a.test)}}

# files

test runner-2.1 {files do not leak variables, procs, directory or environment} -body {
    runner $cases/leak $cases/leak/misses
} -result {0 {4 passed, 0 failed}}

test runner-2.2 {a file that stops is a failure and the next file still runs} -body {
    runner $cases/stop $cases/stop/misses
} -result {1 {2 passed, 1 failed} {FAILED tests/cases/runner/stop/a.test stopped: the file stops here}}

test runner-2.3 {a file that calls exit ends and the next file still runs} -body {
    runner $cases/exit $cases/exit/misses
} -result {0 {2 passed, 0 failed}}

test runner-2.4 {a file with no test case is a failure} -body {
    runner $cases/empty $cases/empty/misses
} -result {1 {0 passed, 1 failed} {FAILED tests/cases/runner/empty/a.test has no test case}}

test runner-2.5 {a folder with no test file is a failure} -body {
    runner $cases/none $cases/none/misses
} -result {1 {0 passed, 1 failed} {FAILED tests/cases/runner/none holds no .test file}}

test runner-2.6 {a file that exits with status 1 is a failure and the next file still runs} -body {
    runner $cases/exit_failure $cases/exit_failure/misses
} -result {1 {2 passed, 1 failed} {FAILED tests/cases/runner/exit_failure/a.test stopped: exited with status 1}}

test runner-2.7 {a file that exits 1 for listed misses alone gives exit status 0} -body {
    runner $cases/miss_exit $cases/miss_exit/misses
} -result {0 {1 passed, 0 failed} {listed miss runner-miss-exit-1.2 (tests/cases/runner/miss_exit/a.test): the expected result is wrong on purpose} {1 listed misses: runner-miss-exit-1.2}}

test runner-2.8 {a file with listed misses that exits 2 is a failure} -body {
    runner $cases/miss_exit_other $cases/miss_exit_other/misses
} -result {1 {1 passed, 1 failed} {listed miss runner-miss-other-1.2 (tests/cases/runner/miss_exit_other/a.test): the expected result is wrong on purpose} {FAILED tests/cases/runner/miss_exit_other/a.test stopped: exited with status 2} {1 listed misses: runner-miss-other-1.2}}

test runner-2.9 {a file that exits 1 for a listed and an unlisted failure is a failure} -body {
    runner $cases/miss_exit_unlisted $cases/miss_exit_unlisted/misses
} -result {1 {0 passed, 2 failed} {listed miss runner-miss-unlisted-1.1 (tests/cases/runner/miss_exit_unlisted/a.test): the expected result is wrong on purpose} {FAILED tests/cases/runner/miss_exit_unlisted/a.test stopped: exited with status 1} {FAILED runner-miss-unlisted-1.2 failed (tests/cases/runner/miss_exit_unlisted/a.test)} {1 listed misses: runner-miss-unlisted-1.1}}

# misses file

test runner-3.1 {an empty misses file is allowed} -body {
    runner $cases/pass $cases/misses/empty
} -result {0 {2 passed, 0 failed}}

test runner-3.2 {a listed miss that no case has is an error} -body {
    runner $cases/pass $cases/misses/stale
} -result {1 {2 passed, 1 failed} {FAILED runner-absent-1.1 is listed in tests/cases/runner/misses/stale but no test case of that name ran}}

test runner-3.3 {a listed miss with no reason is an error} -body {
    runner $cases/pass $cases/misses/reasonless
} -result {1 {2 passed, 1 failed} {FAILED tests/cases/runner/misses/reasonless:2: runner-pass-1.1 has no reason}}

test runner-3.4 {a name listed twice is an error} -body {
    runner $cases/pass $cases/misses/twice
} -result {1 {2 passed, 1 failed} {FAILED tests/cases/runner/misses/twice:2: runner-pass-1.1 is listed twice}}

test runner-3.5 {a missing misses file is an error} -body {
    runner $cases/pass $cases/misses/absent
} -result {1 {2 passed, 1 failed} {FAILED tests/cases/runner/misses/absent does not exist}}

test runner-3.6 {the project's misses file reads} -body {
    set channel [open tests/misses]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lsearch -all -inline -not -regexp $lines {^(#|\S+\s+\S)}
} -result {}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
