package require tcltest 2.5

namespace eval ::trecs::test::bins_report {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bins_report]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    variable sets [dict create]
    foreach name {binned continuous} {
        dict set sets $name [trecs::ladder::read_set $name [dict get [trecs::ladder::folders] $name]]
    }

    proc report {name} {
        variable cases
        variable sets
        return [trecs::bins::check_report [file join $cases $name.csv] $sets]
    }

    test bins-report-1 {every bin of the committed report is a bin of the model files that holds its device} -body {
        variable root
        variable sets
        trecs::bins::check_report [file join $root reports bins.csv] $sets
    } -result {}

    test bins-report-2 {a recorded bin that the files do not hold is named} -body {
        report foreign_bin
    } -result {{trecs_inv_1 X0 continuous tt: the bin L 0.15 to 0.18 um, W 0.55 to 0.9 um is no bin of sky130_fd_pr__nfet_01v8 in the continuous model files}}

    test bins-report-3 {a drawn size outside its recorded bin is named} -body {
        report outside
    } -result {{trecs_inv_1 X0 continuous tt: the drawn W = 1.65 um, L = 0.15 um lies outside its recorded bin}}

    test bins-report-4 {a short row fails} -body {
        report short_row
    } -returnCodes error -match glob -result {*short_row.csv: row '*' has 14 fields, not 15}

    test bins-report-5 {a garbled edge fails} -body {
        report garbled
    } -returnCodes error -match glob -result {*garbled.csv: row '*' gives wmin_m as '6.4e-O7', not a number}

    test bins-report-6 {a report with no device fails} -body {
        report empty
    } -returnCodes error -match glob -result {*empty.csv holds no device}

    test bins-report-7 {a missing report fails} -body {
        report absent
    } -returnCodes error -match glob -result {no report at *absent.csv}

    cleanupTests
}
namespace delete ::trecs::test::bins_report
