package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases tests/cases/layout
set scratch [file normalize build/tests/layout]
source tests/scratch.tcl

# Comment lines are left out, so that a width named only in a comment is no width.
proc width_problems {cell path} {
    if {![file isfile $path]} {
        return [list "$path does not exist"]
    }
    set lines {}
    foreach line [split [trecs::read_file $path] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    set problems {}
    foreach kind [dict keys [trecs::cell_get $cell widths]] {
        if {![regexp "trecs::width\\s+$cell\\s+$kind\\M" $text]} {
            lappend problems "$path takes no $kind width from the cell table (trecs::width $cell $kind)"
        }
    }
    return $problems
}

proc tree_problems {} {
    set table [trecs::load_library]
    set problems {}
    foreach cell $table {
        lappend problems {*}[width_problems $cell cells/$cell/layout.tcl]
    }
    foreach path [lsort [glob -nocomplain cells/*/layout.tcl]] {
        set cell [file tail [file dirname $path]]
        if {$cell ni $table} {
            lappend problems "$path draws $cell, which is not in the cell table"
        }
    }
    return $problems
}

# A copy of what the cell rule reads, with the cell's widths changed in its
# table. Returns Magic's drc count line, or the error that stopped the build.
proc build_cell {cell_name nfet pfet} {
    global scratch
    set copy [scratch_copy [file join $scratch $cell_name-$nfet-$pfet]]
    set lines {}
    set cell {}
    set count 0
    foreach line [split [trecs::read_file $copy/cells/library.tcl] \n] {
        regexp {^trecs::cell\s+(\S+)} $line -> cell
        if {$cell eq $cell_name && [regexp {^(\s*widths\s+)} $line -> indent]} {
            set line "$indent{nfet $nfet pfet $pfet}"
            incr count
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "the cell table has $count widths lines for $cell_name"
    }
    trecs::write_file $copy/cells/library.tcl [join $lines \n]
    lassign [scratch_make $copy build/gds/$cell_name.gds] status lines
    if {$status != 0} {
        return [lindex $lines 0]
    }
    set log [trecs::read_file $copy/build/logs/$cell_name.magic.log]
    if {![regexp -line "^drc: $cell_name has (\\d+) errors" $log -> errors]} {
        error "Magic's log in $copy has no drc line"
    }
    return "$errors errors"
}

# widths named in each layout script

test layout-1.1 {every layout script takes each device width of its cell from the table} -body {
    tree_problems
} -result {}

test layout-1.2 {a layout script with fixed widths fails} -body {
    trecs::load_library
    width_problems trecs_inv_1 $cases/fixed_width.tcl
} -result {{tests/cases/layout/fixed_width.tcl takes no nfet width from the cell table (trecs::width trecs_inv_1 nfet)} {tests/cases/layout/fixed_width.tcl takes no pfet width from the cell table (trecs::width trecs_inv_1 pfet)}}

test layout-1.3 {a layout script with one fixed width fails for that width} -body {
    trecs::load_library
    width_problems trecs_inv_1 $cases/fixed_pfet.tcl
} -result {{tests/cases/layout/fixed_pfet.tcl takes no pfet width from the cell table (trecs::width trecs_inv_1 pfet)}}

test layout-1.4 {widths named only in a comment fail} -body {
    trecs::load_library
    llength [width_problems trecs_inv_1 $cases/comment_only.tcl]
} -result 2

test layout-1.5 {widths of another cell fail} -body {
    trecs::load_library
    llength [width_problems trecs_inv_1 $cases/other_cell.tcl]
} -result 2

test layout-1.6 {a missing layout script fails} -body {
    trecs::load_library
    width_problems trecs_inv_1 $cases/absent.tcl
} -result {{tests/cases/layout/absent.tcl does not exist}}

# cells over their widths, one Magic build each

test layout-2.1 {the inverter is DRC clean at every corner of its widths} -body {
    set counts {}
    foreach nfet {0.42 0.52 0.65} {
        foreach pfet {0.42 0.64 0.84 1.0} {
            lappend counts "$nfet/$pfet [build_cell trecs_inv_1 $nfet $pfet]"
        }
    }
    lsearch -all -inline -not -glob $counts {* 0 errors}
} -result {}

test layout-2.2 {an nfet just over 0.65 um is refused} -body {
    build_cell trecs_inv_1 0.655 1.0
} -result {magic_cell: trecs_inv_1: trecs_inv_1 is drawn for an nfet of at most 0.65 um and a pfet of at most 1.0 um, not 0.655 um and 1.0 um}

test layout-2.3 {a pfet just over 1.0 um is refused} -body {
    build_cell trecs_inv_1 0.65 1.005
} -result {magic_cell: trecs_inv_1: trecs_inv_1 is drawn for an nfet of at most 0.65 um and a pfet of at most 1.0 um, not 0.65 um and 1.005 um}

foreach {number cell_name} {4 trecs_xor2_1 5 trecs_ha_1} {
    test layout-2.$number "$cell_name is DRC clean at every corner of its widths" -body {
        set counts {}
        foreach nfet {0.42 0.64} {
            foreach pfet {0.42 0.64 0.84 1.0} {
                lappend counts "$nfet/$pfet [build_cell $cell_name $nfet $pfet]"
            }
        }
        lsearch -all -inline -not -glob $counts {* 0 errors}
    } -result {}
}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
