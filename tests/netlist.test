package require tcltest 2.5

namespace eval ::trecs::test::netlist {
    namespace import ::tcltest::*
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases netlist]
    lappend ::auto_path [file join $root tcl]
    package require trecs

    proc case {name} {
        variable cases
        return [file join $cases $name.spice]
    }

    # reading
    test netlist-read-1 {the named subcircuit is read, continuation lines joined} -body {
        set netlist [trecs::netlist::read [case good] trecs_probe_1]
        list [dict get $netlist ports] [llength [dict get $netlist devices]] \
            [dict get [lindex [dict get $netlist devices] 0] parameters] [dict get $netlist others]
    } -result {{A VGND VNB VPB VPWR Y} 2 {ad 0.1 pd 1.2 as 0.1 ps 1.2 w 0.42 l 0.15} {{Cw0 A Y 1.2e-16}}}

    test netlist-read-2 {a missing file fails} -body {
        trecs::netlist::read [case absent] trecs_probe_1
    } -returnCodes error -match glob -result {no netlist of trecs_probe_1 at *absent.spice}

    test netlist-read-3 {a file without the subcircuit fails} -body {
        trecs::netlist::read [case good] trecs_probe_2
    } -returnCodes error -match glob -result {*good.spice has no .subckt trecs_probe_2}

    test netlist-read-4 {a subcircuit without .ends fails} -body {
        trecs::netlist::read [case no_ends] trecs_probe_1
    } -returnCodes error -match glob -result {*no_ends.spice: .subckt trecs_probe_1 has no .ends}

    test netlist-read-5 {a device with three nodes fails} -body {
        trecs::netlist::read [case three_nodes] trecs_probe_1
    } -returnCodes error -match glob -result {*three_nodes.spice:8: cell trecs_probe_1: 'X1 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15' has 3 nodes, not drain, gate, source and body}

    test netlist-read-6 {a device without a width fails} -body {
        trecs::netlist::read [case no_width] trecs_probe_1
    } -returnCodes error -match glob -result {*no_width.spice:8: cell trecs_probe_1: 'X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15' has no w}

    test netlist-read-7 {an element that is no device, capacitor or resistor fails} -body {
        trecs::netlist::read [case inductor] trecs_probe_1
    } -returnCodes error -match glob -result {*inductor.spice:9: cell trecs_probe_1: 'Lw0 A Y 1n' is no kit device, nor a capacitor or resistor with two nodes and a value}

    test netlist-read-8 {a parameter without a value fails} -body {
        trecs::netlist::read [case empty_value] trecs_probe_1
    } -returnCodes error -match glob -result {*empty_value.spice:8: cell trecs_probe_1: 'X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w= l=0.15' gives w= before its model or with no value}

    test netlist-read-9 {a subcircuit without a kit device fails} -body {
        trecs::netlist::read [case no_device] trecs_probe_1
    } -returnCodes error -match glob -result {*no_device.spice: .subckt trecs_probe_1 holds no kit device}

    test netlist-read-10 {comments after \$ and ; are dropped as ngspice drops them} -body {
        dict get [lindex [dict get [trecs::netlist::read [case comments] trecs_probe_1] devices] 1] parameters
    } -result {w 0.84 l 0.15}

    test netlist-read-11 {a continuation line before any statement fails with its line} -body {
        trecs::netlist::read [case opening_continuation] trecs_probe_1
    } -returnCodes error -match glob -result {*opening_continuation.spice:2: '+ w=0.42' continues no statement}

    test netlist-read-12 {a word after the model fails with the line and its text} -body {
        trecs::netlist::read [case stray_word] trecs_probe_1
    } -returnCodes error -match glob -result {*stray_word.spice:8: cell trecs_probe_1: 'X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 drawn' has 'drawn' after its model}

    # sizes
    test netlist-size-1 {a width in um is read as a number} -body {
        set device [lindex [dict get [trecs::netlist::read [case good] trecs_probe_1] devices] 1]
        trecs::netlist::size $device w
    } -result 0.84

    test netlist-size-2 {a width with a unit suffix is no number of um} -body {
        set device [lindex [dict get [trecs::netlist::read [case suffix] trecs_probe_1] devices] 1]
        trecs::netlist::size $device w
    } -returnCodes error -result {X1 gives w as '0.84u', not a number of um}

    # writing
    test netlist-write-1 {the deck text holds the subcircuit alone, each card on one line} -body {
        trecs::netlist::subckt trecs_probe_1 [case good]
    } -result {.subckt trecs_probe_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Cw0 A Y 1.2e-16
.ends trecs_probe_1}

    cleanupTests
}
namespace delete ::trecs::test::netlist
