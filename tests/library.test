package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases tests/cases/lef
set good {sites 3 inputs {A} outputs {Y} function {Y {!A}} widths {nfet 0.42 pfet 0.42}}

proc entry {args} {
    global good
    set body $good
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset body $key
        } else {
            dict set body $key $value
        }
    }
    return $body
}

proc table {args} {
    set trecs::cells [dict create]
    foreach {name body} $args {
        trecs::cell $name $body
    }
    return [trecs::cell_names]
}

# table

test library-1.1 {the committed table loads every cell} -body {
    trecs::load_library
} -result {trecs_inv_1 trecs_xor2_1 trecs_ha_1 trecs_maj3i_1}

test library-1.2 {a table file read by path} -body {
    trecs::load_library $cases/library.tcl
} -result {trecs_probe_1 trecs_probe_2}

test library-1.3 {a missing table file fails} -body {
    trecs::load_library $cases/absent.tcl
} -returnCodes error -match glob -result {couldn't read file "*absent.tcl"*}

test library-1.4 {a cell listed twice fails} -body {
    table trecs_probe_1 [entry] trecs_probe_1 [entry]
} -returnCodes error -result {cell trecs_probe_1 is listed twice}

# keys

test library-2.1 {an unknown key fails} -body {
    table trecs_probe_1 [entry drive 1]
} -returnCodes error -result {cell trecs_probe_1: unknown key drive}

test library-2.2 {a missing key fails} -body {
    table trecs_probe_1 [entry widths -]
} -returnCodes error -result {cell trecs_probe_1: no widths}

test library-2.3 {an entry that is no list of keys and values fails} -body {
    table trecs_probe_1 {sites 3 inputs}
} -returnCodes error -result {cell trecs_probe_1: its entry is not a list of keys and values}

# sites and widths

test library-3.1 {one site is the least} -body {
    table trecs_probe_1 [entry sites 1]
} -result {trecs_probe_1}

test library-3.2 {zero sites fail} -body {
    table trecs_probe_1 [entry sites 0]
} -returnCodes error -result {cell trecs_probe_1: sites must be a positive whole number, not '0'}

test library-3.3 {a fraction of a site fails} -body {
    table trecs_probe_1 [entry sites 2.5]
} -returnCodes error -result {cell trecs_probe_1: sites must be a positive whole number, not '2.5'}

test library-3.4 {a width with a unit fails} -body {
    table trecs_probe_1 [entry widths {nfet 0.42u pfet 0.42}]
} -returnCodes error -result {cell trecs_probe_1: width of nfet must be a positive number of um, not '0.42u'}

test library-3.5 {a width of zero fails} -body {
    table trecs_probe_1 [entry widths {nfet 0.42 pfet 0}]
} -returnCodes error -result {cell trecs_probe_1: width of pfet must be a positive number of um, not '0'}

test library-3.6 {a width is read back by device} -body {
    table trecs_probe_1 [entry widths {nfet 0.42 pfet 0.84}]
    list [trecs::width trecs_probe_1 nfet] [trecs::width trecs_probe_1 pfet]
} -result {0.42 0.84}

test library-3.7 {a device with no width fails} -body {
    table trecs_probe_1 [entry]
    trecs::width trecs_probe_1 ncarry
} -returnCodes error -result {cell trecs_probe_1 has no width for ncarry}

test library-3.8 {a cell not in the table fails} -body {
    table trecs_probe_1 [entry]
    trecs::cell_get trecs_probe_2 sites
} -returnCodes error -result {cell trecs_probe_2 is not in the cell table}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
