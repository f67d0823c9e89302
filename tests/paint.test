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

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
