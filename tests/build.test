package require tcltest 2.5
namespace import tcltest::*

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

file delete -force $scratch
cleanupTests
