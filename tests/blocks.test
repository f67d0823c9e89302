package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

set cases tests/cases/blocks
set scratch [file normalize build/tests/blocks.[pid]]
file delete -force $scratch
file mkdir $scratch

proc compare {block args} {
    set status [catch {exec tclsh tcl/compare_instances.tcl $block build/blocks/$block/$block.v {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output {}]]
}

proc draw_pins {source target} {
    set status [catch {exec klayout -b -r blocks/draw_pins.py -rd source=$source -rd target=$target 2>@1} output]
    return [list $status [file exists $target]]
}

proc toml_ports {cell} {
    set text [trecs::read_file signoff/trecs.toml]
    if {![regexp "name = \"$cell\"\[^\\\[\]*?ports = \"(\[^\"\]*)\"" $text -> ports]} {
        error "signoff/trecs.toml gives no ports for $cell"
    }
    return $ports
}

# final netlists against the structural Verilog

test blocks-1.1 {the routed mirror block holds the structural instances, taps and fill aside} -body {
    compare trecs_inc4_mirror blocks/trecs_inc4_mirror/trecs_inc4_mirror.v
} -match glob -result {0 {trecs_inc4_mirror: 18 instances match, * tap and fill cells set aside}}

test blocks-1.2 {the routed block of every rival holds the structural instances, taps and fill aside} -body {
    compare trecs_inc4_rivals blocks/trecs_inc4_rivals/trecs_inc4_rivals.v blocks/trecs_inc4_mirror/trecs_inc4_mirror.v
} -match glob -result {0 {trecs_inc4_rivals: 18 instances match, * tap and fill cells set aside}}

test blocks-1.3 {the routed mirror block with one instance cut out fails, naming it} -setup {
    set text [trecs::read_file build/blocks/trecs_inc4_mirror/trecs_inc4_mirror.v]
    trecs::write_file $scratch/missing.v [regsub {\n *trecs_maj3i_1 +carry3 +\([^;]*\);} $text {}]
} -body {
    set status [catch {exec tclsh tcl/compare_instances.tcl trecs_inc4_mirror $scratch/missing.v \
        blocks/trecs_inc4_mirror/trecs_inc4_mirror.v 2>@1} output]
    list $status [lrange [split $output \n] 0 end-1]
} -match glob -result {1 {{*carry3*} {trecs_inc4_mirror: 1 difference between * and the structural Verilog}}}

# block schematic and sign-off ports

test blocks-2.1 {the sign-off ports of the mirror block are the schematic writer's} -body {
    set written [exec tclsh tcl/write_block_schematic.tcl $scratch/mirror.spice trecs_inc4_mirror blocks/trecs_inc4_mirror/trecs_inc4_mirror.v]
    expr {$written eq "ports = \"[toml_ports trecs_inc4_mirror]\""}
} -result 1

# pin shapes of the final GDS

test blocks-3.1 {every port of the mirror block gets a drawn pin shape} -body {
    draw_pins build/blocks/trecs_inc4_mirror/results/sky130hd/trecs_inc4_mirror/base/6_final.gds $scratch/mirror.gds
} -result {0 1}

test blocks-3.2 {a missing GDS fails and writes nothing} -body {
    draw_pins $cases/absent.gds $scratch/absent.gds
} -result {1 0}

test blocks-3.3 {a garbled GDS fails and writes nothing} -body {
    draw_pins $cases/garbled_stream.txt $scratch/garbled.gds
} -result {1 0}

test blocks-3.4 {a GDS with no pin shapes on datatype 16 fails and writes nothing} -setup {
    exec klayout -b -r $cases/no_pins.py -rd target=$scratch/no_pins.gds
} -body {
    draw_pins $scratch/no_pins.gds $scratch/no_pins_drawn.gds
} -result {1 0}

# flow hooks

# Runs one hook of blocks/ in openroad on a linked netlist, with no floorplan.
proc hook {script top args} {
    global scratch
    set platform /opt/orfs/flow/platforms/sky130hd/lef
    if {[info exists ::env(FLOW_HOME)]} {
        set platform $::env(FLOW_HOME)/platforms/sky130hd/lef
    }
    set lines [list "read_lef $platform/sky130_fd_sc_hd.tlef" "read_lef $platform/sky130_fd_sc_hd_merged.lef" \
        "read_lef [file normalize lef/trecs.lef]"]
    foreach file $args {
        lappend lines "read_verilog [file normalize $file]"
    }
    lappend lines "link_design $top" \
        "if {\[catch {source [file normalize blocks/$script]} message\]} {puts \"refused: \$message\"; exit 1}" "exit 0"
    set path $scratch/$top.$script
    trecs::write_file $path "[join $lines \n]\n"
    set status [catch {exec openroad -no_init -no_splash -exit $path 2>@1} output]
    set kept [lsearch -all -inline -regexp [split $output \n] {^(refused|dont_touch):}]
    return [list $status {*}$kept]
}

test blocks-4.1 {dont_touch marks every TRECS instance and signal net of the mirror block} -body {
    hook dont_touch.tcl trecs_inc4_mirror blocks/trecs_inc4_mirror/trecs_inc4_mirror.v
} -result {0 {dont_touch: 18 TRECS instances and 27 signal nets}}

test blocks-4.2 {dont_touch fails on a netlist with no TRECS instance} -body {
    hook dont_touch.tcl kit_only $cases/kit_only.v
} -result {1 {refused: kit_only has no TRECS instance to keep}}

test blocks-4.3 {the pin rule fails on an inout port} -body {
    hook pins.tcl inout_port $cases/inout_port.v
} -result {1 {refused: port Z is INOUT, and the pin rule places only inputs and outputs}}

test blocks-4.4 {the pin rule fails on a block with no output} -body {
    hook pins.tcl inputs_only $cases/inputs_only.v
} -result {1 {refused: the pin rule needs inputs and outputs, and found 2 and 0}}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
