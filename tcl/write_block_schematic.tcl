lappend auto_path [file dirname [file normalize [info script]]]
package require trecs

if {$argc < 3} {
    puts stderr "usage: tclsh tcl/write_block_schematic.tcl OUTPUT.spice TOP FILE.v ?FILE.v ...?"
    exit 2
}
lassign $argv output top

# yosys runs in build/schematics/yosys/NAME/ for build/schematics/NAME.spice
try {
    trecs::load_library
    set folder [file join [file dirname $output] yosys [file rootname [file tail $output]]]
    set schematic [trecs::blocks::schematic $top [lrange $argv 2 end] $folder]
    trecs::write_file $output [dict get $schematic text]
} on error message {
    puts stderr "write_block_schematic: $message"
    exit 1
}
puts "ports = \"[join [dict get $schematic ports]]\""
