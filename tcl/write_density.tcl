lappend auto_path [file dirname [file normalize [info script]]]
package require trecs

if {$argc != 6} {
    puts stderr "usage: tclsh tcl/write_density.tcl REPORT DESIGN ROUTE.log FIRST_PASS.rpt CELLS.txt ACCESS.txt"
    exit 2
}
lassign $argv path design log first_pass cells access

try {
    trecs::write_file $path [trecs::density::report $design $log $first_pass $cells $access]
} on error message {
    puts stderr "write_density: $message"
    exit 1
}
puts "write_density: wrote $path"
