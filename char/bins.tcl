set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require trecs

set usage "usage: tclsh char/bins.tcl REPORT ?-runs {[join [trecs::bins::run_names]]}? ?-cells CELLS?"
set report [lindex $argv 0]
if {[llength $argv] % 2 != 1 || [string index $report 0] eq "-"} {
    puts stderr $usage
    exit 2
}
set options [dict create -command "tclsh char/bins.tcl [join $argv]"]
foreach {option value} [lrange $argv 1 end] {
    if {$option ni {-runs -cells}} {
        puts stderr $usage
        exit 2
    }
    dict set options $option $value
}

set started [clock milliseconds]
trecs::load_library
if {[catch {trecs::bins::study $report {*}$options} times]} {
    puts stderr "bins: $times"
    exit 1
}
dict for {name elapsed} $times {
    puts "bins: $name took $elapsed s in ngspice"
}
puts "bins: wrote $report in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
