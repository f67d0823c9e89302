set root [pwd]
lappend auto_path [file join $root tcl]

proc build_cell {root cell} {
    package require trecs

    # Without the PDK's startup file Magic falls back to its minimum technology.
    set technology [magic::tech name]
    if {$technology ne "sky130A"} {
        error "Magic loaded the technology $technology, not sky130A: check PDK_ROOT"
    }

    trecs::load_library
    trecs::cell_get $cell sites

    # ports numbered in the schematic's order
    set schematic [open [file join $root cells $cell $cell.spice]]
    set text [read $schematic]
    close $schematic
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "cells/$cell/$cell.spice has no .subckt line for $cell"
    }
    set trecs::paint::port_order [string trim $ports]

    # a stale .mag would be loaded and painted over
    cd [file join $root build mag]
    file delete -force $cell.mag
    magic::load $cell
    magic::snap internal
    namespace eval trecs::paint [list source [file join $root cells $cell layout.tcl]]

    magic::select top cell
    magic::drc catchup
    magic::drc check
    set errors [magic::drc list count total]
    puts "drc: $cell has $errors errors in Magic's default rules"
    foreach {rule places} [magic::drc listall why] {
        puts "drc: $rule at [lrange $places 0 3]"
    }

    # Magic adds an extension only to a name without a dot, so a dotted
    # checkout path would lose it. Each file is named whole and must be rewritten.
    set views [list [file join $root build gds $cell.gds] [file join $root build lef cells $cell.lef]]
    file delete -force {*}$views
    magic::save $cell
    magic::gds write [lindex $views 0]
    magic::lef write [lindex $views 1]
    foreach path $views {
        if {![file isfile $path] || [file size $path] == 0} {
            error "Magic did not write $path"
        }
    }
}

if {[catch {build_cell $root $env(TRECS_CELL)} message]} {
    puts "magic_cell: $env(TRECS_CELL): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
