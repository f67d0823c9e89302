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

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
