package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

# grid

test paint-1.1 {a site is 92 units of 0.005 um} -body {
    trecs::paint::units 0.46
} -result 92

test paint-1.2 {the rail's lower edge} -body {
    trecs::paint::units -0.24
} -result -48

test paint-1.3 {one grid step} -body {
    trecs::paint::units 0.005
} -result 1

test paint-1.4 {half a grid step off fails} -body {
    trecs::paint::units 0.4625
} -returnCodes error -result {0.4625 um is off the 0.005 um grid}

test paint-1.5 {a hundredth of a step off fails} -body {
    trecs::paint::units 0.46005
} -returnCodes error -result {0.46005 um is off the 0.005 um grid}

test paint-1.6 {a length with a unit fails} -body {
    trecs::paint::units 0.46um
} -returnCodes error -result {'0.46um' is not a length in um}

test paint-1.7 {an empty box fails before Magic is asked} -body {
    trecs::paint::box 0.5 0 0.5 1
} -returnCodes error -result {empty box 0.5 0 0.5 1}

test paint-1.8 {a box whose corners are swapped fails} -body {
    trecs::paint::box 1 1 0 0
} -returnCodes error -result {empty box 1 1 0 0}

# errors in a layout script

test paint-2.1 {an error raised by a layout script names its line} -body {
    namespace eval trecs::paint {source tests/cases/paint/trecs_probe_1/layout.tcl}
} -returnCodes error -result {paint/trecs_probe_1/layout.tcl:5: empty box 0.4 1 0.3 2}

test paint-2.2 {an error raised outside a layout script names no line} -body {
    trecs::paint::units 0.0025
} -returnCodes error -result {0.0025 um is off the 0.005 um grid}

# gates

# Magic's commands stand in as a record of each layer painted and its box in grid units.
proc record_painting {} {
    namespace eval ::magic {
        variable box {}
        variable painted {}
        proc tech {what layer} {
            return $layer
        }
        proc box {what args} {
            variable box $args
        }
        proc paint {layer} {
            variable box
            variable painted
            lappend painted [list $layer {*}$box]
        }
    }
}

proc painted {layer} {
    lsearch -all -inline -index 0 -exact $::magic::painted $layer
}

test paint-3.1 {one edge draws every device of its type to it} -setup record_painting -body {
    trecs::paint::gates {0.5 1.0} 0.655 1.8
    list [painted nfet] [painted pfethvt]
} -cleanup {
    namespace delete ::magic
} -result {{{nfet 85 47 115 131} {nfet 185 47 215 131}} {{pfethvt 85 360 115 497} {pfethvt 185 360 215 497}}}

test paint-3.2 {a list of edges draws each device to its own} -setup record_painting -body {
    trecs::paint::gates {0.5 1.0 1.5} {0.655 0.9 0.655} {1.8 2.065 1.645}
    list [painted nfet] [painted pfethvt]
} -cleanup {
    namespace delete ::magic
} -result {{{nfet 85 47 115 131} {nfet 185 47 215 180} {nfet 285 47 315 131}} {{pfethvt 85 360 115 497} {pfethvt 185 413 215 497} {pfethvt 285 329 315 497}}}

test paint-3.3 {a list of n edges of the wrong length fails before anything is painted} -setup record_painting -body {
    list [catch {trecs::paint::gates {0.5 1.0} {0.655 0.9 0.655} 1.8} message] $message $::magic::painted
} -cleanup {
    namespace delete ::magic
} -result {1 {ntop holds 3 figures for 2 gates} {}}

test paint-3.4 {a list of p edges of the wrong length fails} -setup record_painting -body {
    trecs::paint::gates {0.5 1.0 1.5} 0.655 {1.8 2.065}
} -cleanup {
    namespace delete ::magic
} -returnCodes error -result {pbottom holds 2 figures for 3 gates}

test paint-3.5 {an empty list of edges fails} -setup record_painting -body {
    trecs::paint::gates {0.5 1.0} {} 1.8
} -cleanup {
    namespace delete ::magic
} -returnCodes error -result {ntop holds 0 figures for 2 gates}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
