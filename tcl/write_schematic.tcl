set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require trecs

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/write_schematic.tcl CELL OUTPUT.spice"
    exit 2
}
lassign $argv cell output

if {[catch {
    trecs::load_library
    trecs::write_file $output [trecs::schematic $cell]
} message]} {
    puts stderr "write_schematic: $message"
    exit 1
}
