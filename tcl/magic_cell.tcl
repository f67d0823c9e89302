set root [pwd]
lappend auto_path [file join $root tcl]

proc build_cell {root cell name widths output} {
    package require trecs

    # Without the PDK's startup file Magic falls back to its minimum technology.
    set technology [magic::tech name]
    if {$technology ne "sky130A"} {
        error "Magic loaded the technology $technology, not sky130A: check PDK_ROOT"
    }

    trecs::load_library
    trecs::cell_get $cell sites
    trecs::set_widths $cell $widths

    # port order from the schematic
    set trecs::paint::port_order [trecs::netlist::ports [file join $root cells $cell $cell.spice] $cell]

    if {$output eq {}} {
        set views [list [file join $root build gds $name.gds] [file join $root build lef cells $name.lef]]
        set folder [file join $root build mag]
    } else {
        set folder [file normalize $output]
        set views [list [file join $folder $name.gds] [file join $folder $name.lef]]
    }

    # a stale .mag would be loaded and painted over
    file mkdir $folder
    cd $folder
    file delete -force $name.mag
    magic::load $name
    magic::snap internal
    namespace eval trecs::paint [list source [file join $root cells $cell layout.tcl]]

    magic::select top cell
    magic::drc catchup
    magic::drc check
    set errors [magic::drc list count total]
    puts "drc: $name has $errors errors in Magic's default rules"
    foreach {rule places} [magic::drc listall why] {
        puts "drc: $rule at [lrange $places 0 3]"
    }

    # Magic adds an extension only to a name without a dot, so each view is
    # named whole, and deleted first so that the check below sees a new file.
    file delete -force {*}$views
    magic::save $name
    magic::gds write [lindex $views 0]
    magic::lef write [lindex $views 1]
    foreach path $views {
        if {![file isfile $path] || [file size $path] == 0} {
            error "Magic did not write $path"
        }
    }
}

set cell $env(TRECS_CELL)
set name [expr {[info exists env(TRECS_NAME)] ? $env(TRECS_NAME) : $cell}]
set widths [expr {[info exists env(TRECS_WIDTHS)] ? $env(TRECS_WIDTHS) : {}}]
set output [expr {[info exists env(TRECS_OUTPUT)] ? $env(TRECS_OUTPUT) : {}}]
if {[catch {build_cell $root $cell $name $widths $output} message]} {
    puts "magic_cell: $name: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
