lappend auto_path [file dirname [file normalize [info script]]]
package require trecs

if {$argc < 3} {
    puts stderr "usage: tclsh tcl/compare_instances.tcl TOP FINAL.v STRUCTURAL.v ?STRUCTURAL.v ...?"
    exit 2
}
lassign $argv top final

try {
    set result [trecs::blocks::compare $top $final [lrange $argv 2 end] [file join $trecs::root build compare $top]]
} on error message {
    puts stderr "compare_instances: $message"
    exit 1
}

set differences [dict get $result differences]
if {[llength $differences]} {
    foreach difference $differences {
        puts $difference
    }
    set count [llength $differences]
    puts "$top: $count [expr {$count == 1 ? "difference" : "differences"}] between $final and the structural Verilog"
    exit 1
}
puts "$top: [dict get $result matched] instances match, [dict get $result set_aside] tap and fill cells set aside"
