set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require trecs

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh char/sizing.tcl REPORT"
    exit 2
}

set started [clock milliseconds]
if {[catch {trecs::sizing::sweep [lindex $argv 0]} chosen]} {
    puts stderr "sizing: $chosen"
    exit 1
}
puts "sizing: chose $chosen, wrote [lindex $argv 0] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
