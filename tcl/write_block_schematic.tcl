lappend auto_path [file dirname [file normalize [info script]]]
package require trecs

if {$argc < 3} {
    puts stderr "usage: tclsh tcl/write_block_schematic.tcl OUTPUT.spice TOP FILE.v ?FILE.v ...?"
    exit 2
}

try {
    trecs::load_library
    set ports [trecs::structural::write_schematic [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]]
} on error message {
    puts stderr "write_block_schematic: $message"
    exit 1
}
puts "ports = \"[join $ports]\""
