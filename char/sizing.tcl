set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require trecs

set usage "usage: tclsh char/sizing.tcl ?-jobs N? REPORT\n       tclsh char/sizing.tcl -point FOLDER POINT"

# one point, in a worker
if {[lindex $argv 0] eq "-point"} {
    if {[llength $argv] != 3} {
        puts stderr $usage
        exit 2
    }
    lassign $argv - folder point
    if {[catch {
        trecs::load_library
        trecs::sizing::measure $folder $point
    } result]} {
        puts stderr "sizing: point [lindex $point 1]: $result"
        exit 1
    }
    puts "sizing: point [dict get $point name]: [dict get $result status]"
    exit 0
}

set jobs 1
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}

if {[catch {
    trecs::load_library
    trecs::sizing::sweep [lindex $argv 0] $jobs
} result]} {
    puts stderr "sizing: $result"
    exit 1
}
lassign $result chosen measured dropped seconds
puts "sizing: chose $chosen of $measured measured and $dropped dropped points, wrote [lindex $argv 0] in [format %.1f $seconds] s"
