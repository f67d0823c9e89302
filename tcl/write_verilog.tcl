lappend auto_path [file dirname [file normalize [info script]]]
package require trecs

if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh tcl/write_verilog.tcl OUT ?LIBERTY?"
    exit 2
}

try {
    trecs::load_library
    trecs::verilog::write [lindex $argv 0] cells/library.tcl {} [lindex $argv 1]
} on error message {
    puts stderr "write_verilog: $message"
    exit 1
}
