package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases tests/cases/pins

# library
# The check shows that each signal pin of the LEF covers a metal1 track crossing with an mcon
# on its li1 or with its own metal1. It reads no obstruction, neighbour or router, so it does not
# show where OpenROAD reaches a pin: in the routed chain of reports/density.md the router reached
# C of trecs_maj3i_1 at x = 0.23 um, on an li1 track, where the check finds 0.51 um.

test pins-1.1 {every signal pin of the committed library offers a track crossing} -body {
    set pins {}
    foreach row [trecs::lef::pin_access lef/trecs.lef] {
        lappend pins [join [lrange $row 0 1] /]
    }
    set pins
} -result {trecs_inv_1/A trecs_inv_1/Y trecs_xor2_1/A trecs_xor2_1/B trecs_xor2_1/X trecs_ha_1/A trecs_ha_1/B trecs_ha_1/COUT trecs_ha_1/SUM trecs_maj3i_1/A trecs_maj3i_1/B trecs_maj3i_1/C trecs_maj3i_1/Y}

test pins-1.2 {a missing LEF fails} -body {
    trecs::lef::pin_access $cases/absent.lef
} -returnCodes error -match glob -result {openroad stopped with status 1 (log *):*tests/cases/pins/absent.lef does not exist.*}

# limits

test pins-2.1 {an mcon that fills the pin to its edges passes} -body {
    lrange [lindex [trecs::lef::pin_access $cases/edge.lef] 0] 1 end
} -result {A li1 0.17 1.19}

test pins-2.2 {a pin one grid step short on the left fails} -body {
    trecs::lef::pin_access $cases/short_left.lef
} -returnCodes error -result {pins with no metal1 track crossing on them: trecs_probe_1/A}

test pins-2.3 {a pin one grid step short at the top fails} -body {
    trecs::lef::pin_access $cases/short_top.lef
} -returnCodes error -result {pins with no metal1 track crossing on them: trecs_probe_1/A}

test pins-2.4 {a metal1 shape over the crossing serves} -body {
    lrange [lindex [trecs::lef::pin_access $cases/metal1.lef] 0] 1 end
} -result {A met1 0.17 1.19}

test pins-2.5 {a metal1 shape one grid step short of the crossing fails} -body {
    trecs::lef::pin_access $cases/metal1_short.lef
} -returnCodes error -result {pins with no metal1 track crossing on them: trecs_probe_1/A}

test pins-2.6 {a pin on metal2 alone fails} -body {
    trecs::lef::pin_access $cases/metal2.lef
} -returnCodes error -result {pins with no metal1 track crossing on them: trecs_probe_1/A}

test pins-2.7 {supply pins are not judged} -body {
    llength [trecs::lef::pin_access $cases/supply.lef]
} -result 2

# garbled

test pins-3.1 {a RECT of three numbers fails with OpenROAD's error} -body {
    trecs::lef::pin_access $cases/garbled.lef
} -returnCodes error -match glob -result {openroad stopped with status 1 (log *):*ERROR (LEFPARS-1): *garbled.lef at line 16, on token ;.*}

test pins-3.2 {a warning of OpenROAD about the LEF fails the check} -body {
    trecs::lef::pin_access $cases/obsolete.lef
} -returnCodes error -match glob -result {openroad, reading tests/cases/pins/obsolete.lef (log *):
\[WARNING ODB-0220\] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.*}

file delete -force {*}[glob -nocomplain -directory build/lef/runs pins.[pid].*]
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
