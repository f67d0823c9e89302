lappend auto_path [file dirname [file normalize [info script]]]
package require trecs

if {$argc < 2} {
    puts stderr "usage: tclsh tcl/write_lef.tcl OUT CELL.lef..."
    exit 2
}

try {
    trecs::load_library
    trecs::lef::merge [lindex $argv 0] [lrange $argv 1 end]
} on error message {
    puts stderr "write_lef: $message"
    exit 1
}
