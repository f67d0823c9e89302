package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases [file normalize tests/cases/cell_build]
set scratch [file normalize build/tests/build]
set cell trecs_xor2_1
set gds build/gds/$cell.gds
set lef build/lef/cells/$cell.lef

source tests/scratch.tcl

# The copy's folder name holds a dot.
proc copy_project {name {patch {}}} {
    global scratch cases
    set copy [scratch_copy [file join $scratch $name trecs-0.1]]
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $cases $patch.patch]
    }
    return $copy
}

proc has_line {lines line} {
    expr {[lsearch -exact $lines $line] >= 0}
}

proc is_gds {path} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path rb]
    set header [read $channel 4]
    close $channel
    expr {$header eq "\x00\x06\x00\x02"}
}

proc make_stale {copy} {
    global gds
    set path [file join $copy $gds]
    set channel [open $path w]
    puts $channel stale
    close $channel
    file mtime $path [expr {[clock seconds] - 100}]
}

# dotted checkout path

test build-1.1 {a cell builds in a dotted path with both views named in full} -body {
    set copy [copy_project dotted]
    lassign [scratch_make $copy $gds] status lines
    list $status [is_gds $copy/$gds] [file exists $copy/build/gds/$cell] [file size $copy/$lef]
} -match regexp -result {^0 1 0 [1-9][0-9]*$}

test build-1.2 {a stale GDS is rewritten after a table change} -body {
    make_stale $copy
    file mtime $copy/cells/library.tcl [clock seconds]
    lassign [scratch_make $copy $gds] status lines
    list $status [is_gds $copy/$gds]
} -result {0 1}

test build-1.3 {a GDS written without its extension fails and leaves no target} -body {
    set copy [copy_project extension gds_name_without_extension]
    file mkdir $copy/build/gds
    make_stale $copy
    lassign [scratch_make $copy $gds] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] \
        [has_line $lines "magic_cell: $cell: Magic did not write $copy/$gds"]
} -result {1 0 1}

test build-1.4 {the rule fails on its own when the target was not rewritten} -body {
    set copy [copy_project unchecked unchecked_gds_name]
    file mkdir $copy/build/gds
    make_stale $copy
    lassign [scratch_make $copy $gds] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] [has_line $lines "$cell: Magic wrote no $gds"]
} -result {1 0 1}

# wrong or missing PDK

test build-2.1 {a PDK_ROOT without sky130A fails naming it} -body {
    set copy [copy_project nokit]
    file mkdir $copy/nokit
    lassign [scratch_make $copy $gds [list PDK_ROOT=$copy/nokit]] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] \
        [has_line $lines "PDK_ROOT '$copy/nokit' holds no sky130A: $copy/nokit/sky130A/libs.tech/magic/sky130A.magicrc does not exist"]
} -result {1 0 1}

test build-2.2 {an empty PDK_ROOT fails} -body {
    lassign [scratch_make $copy $gds [list PDK_ROOT=]] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] \
        [has_line $lines "PDK_ROOT '' holds no sky130A: /sky130A/libs.tech/magic/sky130A.magicrc does not exist"]
} -result {1 0 1}

test build-2.3 {a startup file that loads another technology leaves neither view} -body {
    set startup $copy/nokit/sky130A/libs.tech/magic/sky130A.magicrc
    file mkdir [file dirname $startup]
    close [open $startup w]
    lassign [scratch_make $copy $gds [list PDK_ROOT=$copy/nokit]] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] [file exists $copy/$lef] \
        [has_line $lines "magic_cell: $cell: Magic loaded the technology minimum, not sky130A: check PDK_ROOT"]
} -result {1 0 0 1}

test build-2.4 {the right PDK_ROOT then builds the cell} -body {
    lassign [scratch_make $copy $gds] status lines
    list $status [is_gds $copy/$gds]
} -result {0 1}

# layout script errors

test build-3.1 {an unknown layer stops the build naming the script and line} -body {
    set copy [copy_project layer unknown_layer]
    lassign [scratch_make $copy $gds] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] \
        [has_line $lines "magic_cell: $cell: cells/$cell/layout.tcl:40: unknown layer lii"]
} -result {1 0 1}

test build-3.2 {a cell-table error prints the reader's message} -body {
    set copy [copy_project table garbled_table]
    lassign [scratch_make $copy $gds] status lines
    list [expr {$status != 0}] [file exists $copy/$gds] \
        [has_line $lines "magic_cell: $cell: cell $cell: sites must be a positive whole number, not 'seven'"]
} -result {1 0 1}

# missing sources and prerequisites

test build-4.1 {a missing layout script is named} -body {
    set copy [copy_project layout]
    file delete $copy/cells/$cell/layout.tcl
    lassign [scratch_make $copy cells] status lines
    list [expr {$status != 0}] [has_line $lines "cells/$cell has no layout script cells/$cell/layout.tcl"]
} -result {1 1}

test build-4.2 {a missing schematic is named} -body {
    set copy [copy_project schematic]
    file delete $copy/cells/$cell/$cell.spice
    lassign [scratch_make $copy cells] status lines
    list [expr {$status != 0}] [has_line $lines "cells/$cell has no schematic cells/$cell/$cell.spice"]
} -result {1 1}

test build-4.3 {an edit of the table reader makes the cells out of date} -body {
    set copy [copy_project reader]
    lassign [scratch_make $copy $gds] built
    lassign [scratch_make $copy [list -q $gds]] before
    file mtime $copy/tcl/trecs/library.tcl [expr {[clock seconds] + 10}]
    lassign [scratch_make $copy [list -q $gds]] after
    list $built $before $after
} -result {0 0 1}

test build-4.4 {a missing schematic is named when its widths are filled in} -body {
    set copy [copy_project filled]
    file delete $copy/cells/$cell/$cell.spice
    lassign [scratch_make $copy build/schematics/$cell.spice] status lines
    list [expr {$status != 0}] [file exists $copy/build/schematics/$cell.spice] \
        [has_line $lines "cells/$cell has no schematic cells/$cell/$cell.spice"]
} -result {1 0 1}

# cell schematics

test build-5.1 {a cell's schematic is written with the table's widths} -body {
    set copy [copy_project widths]
    lassign [scratch_make $copy build/schematics/$cell.spice] status
    set text [trecs::read_file $copy/build/schematics/$cell.spice]
    list $status [regexp -all {\mw=0\.42 } $text] [regexp -all {\mw=0\.64 } $text] [string first "\{" $text]
} -result {0 5 5 -1}

test build-5.2 {an edit of the table makes the schematic out of date} -body {
    lassign [scratch_make $copy [list -q build/schematics/$cell.spice]] before
    file mtime $copy/cells/library.tcl [expr {[clock seconds] + 10}]
    lassign [scratch_make $copy [list -q build/schematics/$cell.spice]] after
    list $before $after
} -result {0 1}

test build-5.3 {make schematics writes every cell's schematic} -body {
    file delete -force $copy/build/schematics
    lassign [scratch_make $copy schematics] status
    list $status [lsort [glob -tails -directory $copy/build/schematics *.spice]]
} -result {0 {trecs_ha_1.spice trecs_inv_1.spice trecs_maj3i_1.spice trecs_xor2_1.spice}}

test build-5.4 {a literal width fails naming the schematic's line and leaves no target} -body {
    set copy [copy_project literal]
    set path $copy/cells/$cell/$cell.spice
    set text [trecs::read_file $path]
    regsub {w=\{nfet\}} $text {w=0.42} text
    trecs::write_file $path $text
    lassign [scratch_make $copy build/schematics/$cell.spice] status lines
    list [expr {$status != 0}] [file exists $copy/build/schematics/$cell.spice] \
        [has_line $lines "write_schematic: cells/$cell/$cell.spice:4: the device's width is not one w={NAME} of a width in the cell table"]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
