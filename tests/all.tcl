package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set folder tests
set misses_path tests/misses
if {$argc % 2} {
    puts stderr "usage: tclsh tests/all.tcl ?-tests FOLDER? ?-misses FILE?"
    exit 2
}
foreach {option value} $argv {
    switch -- $option {
        -tests  {set folder $value}
        -misses {set misses_path $value}
        default {
            puts stderr "usage: tclsh tests/all.tcl ?-tests FOLDER? ?-misses FILE?"
            exit 2
        }
    }
}

# known misses

proc read_misses {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$number: $line has no reason"
        }
        if {[dict exists $misses $name]} {
            error "$path:$number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# one file

# The wrapper calls tcltest's own test from the caller's frame, so that the
# test body still runs where the file put it.
set wrapper {
    namespace eval ::runner {
        variable results {}
    }
    rename ::tcltest::test ::tcltest::RunnerTest
    proc ::tcltest::test {name args} {
        set counts {Passed Failed Skipped}
        foreach count $counts {
            set before($count) $::tcltest::numTests($count)
        }
        catch {uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]} result options
        set status error
        foreach count $counts {
            if {$::tcltest::numTests($count) > $before($count)} {
                set status [string tolower $count]
            }
        }
        lappend ::runner::results [list $name $status]
        return -options $options $result
    }
}

proc leave_file {{status 0}} {
    return -code error -errorcode [list RUNNER EXIT $status] "exit $status"
}

# A file runs in its own interpreter, which leaves the working directory and
# the environment shared with this one, so both are put back afterwards.
proc run_file {path} {
    global wrapper root
    set environment [array get ::env]
    set child [interp create]
    $child eval [list set argv0 $path]
    $child eval {set argv {}; set argc 0}
    $child hide exit
    $child alias exit leave_file
    set problem {}
    try {
        $child eval {package require tcltest 2.5}
        $child eval $wrapper
        $child eval [list source $path]
    } trap {RUNNER EXIT} {message options} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status ne "0"} {
            set problem "exited with status $status"
        }
    } on error {message} {
        set problem $message
    }
    set results [$child eval {set ::runner::results}]
    interp delete $child

    cd $root
    foreach name [array names ::env] {
        if {![dict exists $environment $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $environment {
        if {![info exists ::env($name)] || $::env($name) ne $value} {
            set ::env($name) $value
        }
    }
    return [list $results $problem]
}

# all files

set misses [dict create]
set failures {}
if {[catch {read_misses $misses_path} message]} {
    lappend failures $message
} else {
    set misses $message
}

set paths [lsort [glob -nocomplain -directory $folder -types f *.test]]
if {[llength $paths] == 0} {
    lappend failures "$folder holds no .test file"
}

set passed 0
set listed {}
set notes {}
set seen {}
foreach path $paths {
    lassign [run_file $path] results problem

    # A file that exits 1 on its count of failed tests, when each of those is
    # a listed miss, has exited for its misses alone.
    set failing [lmap result $results {expr {[lindex $result 1] eq "failed" ? [lindex $result 0] : [continue]}}]
    set unlisted [lmap name $failing {expr {[dict exists $misses $name] ? [continue] : $name}}]
    if {$problem eq "exited with status 1" && [llength $failing] && [llength $unlisted] == 0} {
        set problem ""
    }
    if {$problem ne ""} {
        lappend failures "$path stopped: $problem"
    } elseif {[llength $results] == 0} {
        lappend failures "$path has no test case"
    }
    foreach result $results {
        lassign $result name status
        lappend seen $name
        if {[dict exists $misses $name]} {
            if {$status eq "passed"} {
                lappend failures "$name passes but is listed in $misses_path: cut it from the list"
            } else {
                lappend listed $name
                lappend notes "listed miss $name ($path): [dict get $misses $name]"
            }
        } elseif {$status eq "passed"} {
            incr passed
        } elseif {$status eq "skipped"} {
            lappend failures "$name was skipped ($path)"
        } else {
            lappend failures "$name failed ($path)"
        }
    }
}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        lappend failures "$name is listed in $misses_path but no test case of that name ran"
    }
}

# summary

set failed [llength $failures]
if {$failed || [llength $notes]} {
    puts ""
}
foreach note $notes {
    puts $note
}
foreach failure $failures {
    puts "FAILED $failure"
}
if {[llength $listed]} {
    puts "[llength $listed] listed misses: [join $listed { }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
