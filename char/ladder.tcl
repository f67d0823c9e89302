set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require trecs

proc usage {} {
    puts stderr "usage: tclsh char/ladder.tcl ?-binned FOLDER? ?-continuous FOLDER? ?-netlists FOLDER?"
    exit 2
}

if {[llength $argv] % 2} {
    usage
}
set options [dict create netlists [file join $root build extracted]]
foreach {option value} $argv {
    switch -- $option {
        -binned - -continuous - -netlists {
            dict set options [string range $option 1 end] $value
        }
        default {
            usage
        }
    }
}

set started [clock milliseconds]
try {
    set sets [dict create]
    foreach name {binned continuous} {
        if {[dict exists $options $name]} {
            set folder [dict get $options $name]
        } else {
            set folder [dict get [trecs::ladder::folders] $name]
        }
        dict set sets $name [trecs::ladder::read_set $name $folder]
    }
    set cells [trecs::load_library]
    set result [trecs::ladder::check $sets $cells [dict get $options netlists]]
} on error {message} {
    puts stderr "ladder: $message"
    exit 1
}

set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
set failures [dict get $result failures]
foreach line $failures {
    puts $line
}
set devices [dict get $result devices]
set off [dict get $result off]
if {$off} {
    puts "ladder: $off of $devices devices in [llength $cells] cells off a ladder, in $seconds s"
    exit 1
}
puts "ladder: all $devices devices in [llength $cells] cells on the binned and continuous ladders, in $seconds s"
