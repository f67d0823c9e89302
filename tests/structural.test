package require tcltest 2.5
namespace import tcltest::*
lappend auto_path tcl
package require trecs

trecs::load_library
set cases tests/cases/structural
set mirror blocks/trecs_inc4_mirror/trecs_inc4_mirror.v
set scratch [file normalize build/tests/structural.[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    global cases
    return [trecs::structural::read_files [list $cases/$name.v]]
}

proc leaves {top args} {
    set rows {}
    foreach leaf [trecs::structural::flatten [trecs::structural::read_files $args] $top] {
        lappend rows [list [dict get $leaf path] [dict get $leaf cell] [dict get $leaf connections]]
    }
    return $rows
}

proc x_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

# exit status and output of a command
proc command {args} {
    set status [catch {exec tclsh {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# reader

test structural-1.1 {the mirror block's ports come in header order with their ranges} -body {
    dict get [trecs::structural::read_files [list $mirror]] trecs_inc4_mirror ports
} -result {{A input {3 0}} {B input {3 0}} {CI input {}} {S output {3 0}} {CO output {}}}

test structural-1.2 {the mirror block holds 18 instances, each with its cell and connections} -body {
    set instances [dict get [trecs::structural::read_files [list $mirror]] trecs_inc4_mirror instances]
    set half [lsearch -inline -index 1 $instances half0]
    list [llength $instances] [dict get $half cell] [dict get $half connections]
} -result {18 trecs_ha_1 {A {A 0} B {B 0} COUT {} SUM {propagate 0}}}

test structural-1.3 {comments are skipped and an escaped name loses its backslash} -body {
    set module [dict get [read_case two_cells] trecs_probe]
    list [dict get $module line] [dict get $module nets] \
        [lmap instance [dict get $module instances] {dict get $instance connections}]
} -result {2 {A {1 0} C {} Y {} a0_n {}} {{A {A 0} Y a0_n} {A a0_n B {A 1} C C Y Y}}}

test structural-1.4 {a file holds several modules} -body {
    dict keys [read_case nested]
} -result {trecs_probe_inner trecs_probe_outer}

test structural-1.5 {modules are read from several files} -body {
    dict keys [trecs::structural::read_files [list $cases/rivals.v $mirror]]
} -result {trecs_inc4_rivals trecs_inc4_mirror}

test structural-1.6 {a port declared again as a wire of the same range is one net} -body {
    dict get [read_case port_wire] trecs_probe nets
} -result {A {} Y {}}

test structural-1.7 {a module defined in two files fails} -body {
    trecs::structural::read_files [list $cases/two_cells.v $cases/two_cells.v]
} -returnCodes error -result {tests/cases/structural/two_cells.v:2: module trecs_probe is also defined at tests/cases/structural/two_cells.v:2}

test structural-1.8 {escaped names with / and an escaped bus are read from a final netlist} -body {
    set module [dict get [read_case final_rivals] trecs_inc4_rivals]
    list [dict get $module nets mirror/propagate] \
        [dict get [lsearch -inline -index 1 [dict get $module instances] mirror/sum0] connections]
} -result {{3 0} {A {mirror/propagate 0} B CI X {S_mirror 0}}}

# missing and garbled

test structural-2.1 {a missing file fails} -body {
    read_case absent
} -returnCodes error -result {Verilog file tests/cases/structural/absent.v does not exist}

test structural-2.2 {a missing comma between connections fails} -body {
    read_case garbled
} -returnCodes error -result {tests/cases/structural/garbled.v:4: expected ',' or ')' in instance invert, found '.'}

test structural-2.3 {a stray character fails} -body {
    read_case stray
} -returnCodes error -result {tests/cases/structural/stray.v:4: expected a declaration or an instance in trecs_probe, found '@'}

test structural-2.4 {a comment with no end fails} -body {
    read_case open_comment
} -returnCodes error -result {tests/cases/structural/open_comment.v:4: a comment with no closing */}

test structural-2.5 {a file with no module fails} -body {
    read_case empty
} -returnCodes error -result {tests/cases/structural/empty.v holds no module}

# refusals

test structural-3.1 {an assign statement fails} -body {
    read_case assign
} -returnCodes error -result {tests/cases/structural/assign.v:4: assign statements are not read}

test structural-3.2 {a concatenation fails} -body {
    read_case concatenation
} -returnCodes error -result {tests/cases/structural/concatenation.v:4: .A of instance invert is a concatenation, which is not read}

test structural-3.3 {a positional connection fails} -body {
    read_case positional
} -returnCodes error -result {tests/cases/structural/positional.v:4: instance invert connects by position; only .PIN(NET) is read}

test structural-3.4 {a net used but not declared fails} -body {
    read_case undeclared
} -returnCodes error -result {tests/cases/structural/undeclared.v:4: net n is not declared in trecs_probe}

test structural-3.5 {a pin connected twice fails} -body {
    read_case pin_twice
} -returnCodes error -result {tests/cases/structural/pin_twice.v:4: pin A of instance invert is connected twice}

test structural-3.6 {a module that ends with the file fails} -body {
    read_case no_endmodule
} -returnCodes error -result {tests/cases/structural/no_endmodule.v:1: module trecs_probe has no endmodule}

test structural-3.7 {a module that runs into the next fails} -body {
    read_case no_endmodule_next
} -returnCodes error -result {tests/cases/structural/no_endmodule_next.v:1: module trecs_probe has no endmodule}

test structural-3.8 {a part select fails} -body {
    read_case part_select
} -returnCodes error -result {tests/cases/structural/part_select.v:5: .A of instance invert is a part select, which is not read}

test structural-3.9 {a constant fails} -body {
    read_case constant
} -returnCodes error -result {tests/cases/structural/constant.v:4: .A of instance invert is a constant, which is not read}

test structural-3.10 {a bit one past the range fails} -body {
    read_case outside
} -returnCodes error -result {tests/cases/structural/outside.v:5: n[2] lies outside n[1:0] in trecs_probe}

test structural-3.11 {a bit of a scalar fails} -body {
    read_case scalar_bit
} -returnCodes error -result {tests/cases/structural/scalar_bit.v:4: net A of trecs_probe is no bus, so A[0] does not exist}

test structural-3.12 {a wire declared twice fails} -body {
    read_case declared_twice
} -returnCodes error -result {tests/cases/structural/declared_twice.v:5: n is declared twice in trecs_probe}

test structural-3.13 {an instance name used twice fails} -body {
    read_case instance_twice
} -returnCodes error -result {tests/cases/structural/instance_twice.v:6: instance invert appears twice in trecs_probe}

test structural-3.14 {a port with no direction fails} -body {
    read_case no_direction
} -returnCodes error -result {tests/cases/structural/no_direction.v:1: port Y of trecs_probe is declared neither input nor output}

# flattening

test structural-4.1 {submodules flatten with / in paths, and an open output keeps an inner net} -body {
    lrange [leaves trecs_probe_outer $cases/nested.v] 3 end
} -result {{high/first trecs_inv_1 {A {{A[1]}} Y high/n}} {high/carry trecs_maj3i_1 {A high/n B {{A[1]}} C {{carry[0]}} Y CO}} {high/spare trecs_inv_1 {A {{carry[0]}} Y {}}} {open/first trecs_inv_1 {A {{A[1]}} Y open/n}} {open/carry trecs_maj3i_1 {A open/n B {{A[1]}} C CI Y open/Y}} {open/spare trecs_inv_1 {A CI Y {}}}}

test structural-4.2 {a block across two files flattens to the mirror's 18 cells} -body {
    set rows [leaves trecs_inc4_rivals $cases/rivals.v $mirror]
    list [llength $rows] [lindex $rows 8]
} -result {18 {mirror/carry0 trecs_maj3i_1 {A {{A[0]}} B {{B[0]}} C CI Y mirror/c1_n}}}

test structural-4.3 {a bus of the wrong width on a submodule port fails} -body {
    leaves trecs_probe_width $cases/nested.v $cases/width.v
} -returnCodes error -result {tests/cases/structural/width.v:6: instance low connects 2 bits to A of trecs_probe_inner, which has 1}

test structural-4.4 {an open input of a submodule fails} -body {
    leaves trecs_probe_open $cases/nested.v $cases/open_port.v
} -returnCodes error -result {tests/cases/structural/open_port.v:5: input C of instance low (trecs_probe_inner) is not connected}

test structural-4.5 {a connection to no port of a submodule fails} -body {
    leaves trecs_probe_no_port $cases/nested.v $cases/no_port.v
} -returnCodes error -result {tests/cases/structural/no_port.v:6: instance low connects Z, which is no port of trecs_probe_inner}

test structural-4.6 {a module that holds itself fails} -body {
    leaves trecs_probe_loop $cases/loop.v
} -returnCodes error -result {module trecs_probe_loop instantiates itself through trecs_probe_loop > trecs_probe_loop}

test structural-4.7 {a top that no file defines fails} -body {
    leaves trecs_probe_absent $cases/two_cells.v
} -returnCodes error -result {no module trecs_probe_absent in the files read}

# block schematic

test structural-5.1 {two cells, their nets in the order of each cell's .subckt line} -body {
    dict get [trecs::structural::schematic trecs_probe [list $cases/two_cells.v]] text
} -result {* Generated by tcl/write_block_schematic.tcl from tests/cases/structural/two_cells.v. Do not edit.
.subckt trecs_probe A[0] A[1] C Y VGND VPWR
Xinvert A[0] VGND VGND VPWR VPWR a0_n trecs_inv_1
Xcarry a0_n A[1] C VGND VGND VPWR VPWR Y trecs_maj3i_1
.ends trecs_probe
}

test structural-5.2 {submodules flatten with _ in names, and an open output gets a net of its own} -body {
    dict get [trecs::structural::schematic trecs_probe_outer [list $cases/nested.v]] text
} -result {* Generated by tcl/write_block_schematic.tcl from tests/cases/structural/nested.v. Do not edit.
.subckt trecs_probe_outer A[0] A[1] CI CO VGND VPWR
Xlow_first A[0] VGND VGND VPWR VPWR low_n trecs_inv_1
Xlow_carry low_n A[0] CI VGND VGND VPWR VPWR carry[0] trecs_maj3i_1
Xlow_spare CI VGND VGND VPWR VPWR low_spare_Y trecs_inv_1
Xhigh_first A[1] VGND VGND VPWR VPWR high_n trecs_inv_1
Xhigh_carry high_n A[1] carry[0] VGND VGND VPWR VPWR CO trecs_maj3i_1
Xhigh_spare carry[0] VGND VGND VPWR VPWR high_spare_Y trecs_inv_1
Xopen_first A[1] VGND VGND VPWR VPWR open_n trecs_inv_1
Xopen_carry open_n A[1] CI VGND VGND VPWR VPWR open_Y trecs_maj3i_1
Xopen_spare CI VGND VGND VPWR VPWR open_spare_Y trecs_inv_1
.ends trecs_probe_outer
}

test structural-5.3 {the mirror block: ports bit 0 first, 18 X lines and no device} -body {
    set schematic [trecs::structural::schematic trecs_inc4_mirror [list $mirror]]
    set lines [split [dict get $schematic text] \n]
    list [join [dict get $schematic ports]] [lindex $lines 1] [llength [x_lines [dict get $schematic text]]] \
        [lsearch -all -inline -regexp $lines {^[^X*.]}]
} -result {{A[0] A[1] A[2] A[3] B[0] B[1] B[2] B[3] CI S[0] S[1] S[2] S[3] CO VGND VPWR} {.subckt trecs_inc4_mirror A[0] A[1] A[2] A[3] B[0] B[1] B[2] B[3] CI S[0] S[1] S[2] S[3] CO VGND VPWR} 18 {}}

test structural-5.4 {the rivals block flattens the mirror under Xmirror_} -body {
    set text [dict get [trecs::structural::schematic trecs_inc4_rivals [list $cases/rivals.v $mirror]] text]
    set lines [x_lines $text]
    list [llength $lines] [lsearch -inline $lines Xmirror_carry1*] [lsearch -inline $lines Xmirror_half0*]
} -result {18 {Xmirror_carry1 mirror_a1_n mirror_b1_n mirror_c1_n VGND VGND VPWR VPWR mirror_c2 trecs_maj3i_1} {Xmirror_half0 A[0] B[0] mirror_half0_COUT mirror_propagate[0] VGND VGND VPWR VPWR trecs_ha_1}}

test structural-5.5 {a kit cell fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/kit_cell.v]
} -returnCodes error -result {tests/cases/structural/kit_cell.v:4: instance drive is of sky130_fd_sc_hd__buf_1, which is neither a TRECS cell nor a module of the files read}

test structural-5.6 {an open input fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/open_input.v]
} -returnCodes error -result {tests/cases/structural/open_input.v:4: instance invert leaves input A of trecs_inv_1 open}

test structural-5.7 {an input left out of the connections fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/missing_input.v]
} -returnCodes error -result {tests/cases/structural/missing_input.v:4: instance invert leaves input A of trecs_inv_1 open}

test structural-5.8 {a pin that the cell lacks fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/unknown_pin.v]
} -returnCodes error -result {tests/cases/structural/unknown_pin.v:4: instance invert connects Z, which is no pin of trecs_inv_1}

test structural-5.9 {a bus on a cell pin fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/bus_pin.v]
} -returnCodes error -result {tests/cases/structural/bus_pin.v:4: instance invert connects 2 bits to A of trecs_inv_1}

test structural-5.10 {a port named as a supply fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/supply_port.v]
} -returnCodes error -result {port VPWR of trecs_probe is a supply name, and the schematic adds VGND and VPWR itself}

test structural-5.11 {a flattened instance name that meets another fails} -body {
    trecs::structural::schematic trecs_probe_clash [list $cases/nested.v $cases/clash.v]
} -returnCodes error -result {tests/cases/structural/clash.v:8: instances low/first and low_first would both be Xlow_first in the schematic}

test structural-5.12 {nets that differ only in case fail} -body {
    trecs::structural::schematic trecs_probe [list $cases/case_clash.v]
} -returnCodes error -result {tests/cases/structural/case_clash.v:8: nets n and N would both be N in the schematic}

test structural-5.13 {a cell without a schematic fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/two_cells.v] $cases/absent
} -returnCodes error -result {no schematic of trecs_inv_1 at tests/cases/structural/absent/trecs_inv_1/trecs_inv_1.spice}

test structural-5.14 {a schematic whose ports differ from the cell table's pins fails} -body {
    trecs::structural::schematic trecs_probe [list $cases/open_input.v] $cases/extra_port
} -returnCodes error -result {the .subckt line of trecs_inv_1 in tests/cases/structural/extra_port/trecs_inv_1/trecs_inv_1.spice has the signals A Y Z, and the cell table names the pins A Y}

test structural-5.15 {a module named as a TRECS cell fails} -body {
    trecs::structural::schematic trecs_inv_1 [list $cases/cell_module.v]
} -returnCodes error -result {tests/cases/structural/cell_module.v:1: module trecs_inv_1 has the name of a TRECS cell}

test structural-5.16 {the command writes the schematic and prints the ports} -body {
    set result [command tcl/write_block_schematic.tcl $scratch/probe.spice trecs_probe $cases/two_cells.v]
    lappend result [llength [x_lines [trecs::read_file $scratch/probe.spice]]]
} -result {0 {ports = "A[0] A[1] C Y VGND VPWR"} 2}

test structural-5.17 {a refused block leaves no file} -body {
    lappend result {*}[command tcl/write_block_schematic.tcl $scratch/refused.spice trecs_probe $cases/kit_cell.v] \
        [file exists $scratch/refused.spice]
} -setup {
    set result {}
} -result {1 {write_block_schematic: tests/cases/structural/kit_cell.v:4: instance drive is of sky130_fd_sc_hd__buf_1, which is neither a TRECS cell nor a module of the files read} 0}

test structural-5.18 {the command without its files fails} -body {
    command tcl/write_block_schematic.tcl $scratch/probe.spice trecs_probe
} -result {2 {usage: tclsh tcl/write_block_schematic.tcl OUTPUT.spice TOP FILE.v ?FILE.v ...?}}

# instance comparison

proc compare {final args} {
    global cases mirror
    if {$args eq {}} {
        set args [list $mirror]
    }
    set top [expr {[string match *rivals* $final] ? "trecs_inc4_rivals" : "trecs_inc4_mirror"}]
    return [trecs::structural::compare $top $cases/$final.v $args]
}

test structural-6.1 {the linked mirror block equals its structural Verilog} -body {
    compare final_mirror
} -result {differences {} matched 18 set_aside 0}

test structural-6.2 {taps and fill alone are set aside} -body {
    compare final_taps
} -result {differences {} matched 18 set_aside 48}

test structural-6.3 {escaped flattened names match the block's hierarchy across two files} -body {
    compare final_rivals $cases/rivals.v $mirror
} -result {differences {} matched 18 set_aside 48}

test structural-6.4 {a decap is an extra instance} -body {
    dict get [compare final_decap] differences
} -result {{extra instance DECAP_0_1 (sky130_fd_sc_hd__decap_4) in tests/cases/structural/final_decap.v}}

test structural-6.5 {every port buffer is named} -body {
    set differences [dict get [compare final_buffered] differences]
    list [llength $differences] [lindex $differences 0] [lindex $differences end]
} -result {14 {extra instance input1 (sky130_fd_sc_hd__buf_1) in tests/cases/structural/final_buffered.v} {extra instance output14 (sky130_fd_sc_hd__buf_1) in tests/cases/structural/final_buffered.v}}

test structural-6.6 {a missing instance is named} -body {
    dict get [compare final_missing] differences
} -result {{missing instance carry3 (trecs_maj3i_1) in tests/cases/structural/final_missing.v}}

test structural-6.7 {the same cut the other way round is an extra instance} -body {
    dict get [trecs::structural::compare trecs_inc4_mirror $mirror [list $cases/final_missing.v]] differences
} -result {{extra instance carry3 (trecs_maj3i_1) in blocks/trecs_inc4_mirror/trecs_inc4_mirror.v}}

test structural-6.8 {a re-mastered instance is named} -body {
    dict get [compare final_remastered] differences
} -result {{instance invert_a1 is sky130_fd_sc_hd__inv_1 in tests/cases/structural/final_remastered.v and trecs_inv_1 in the structural Verilog}}

test structural-6.9 {only the hd tapvpwrvgnd_1 and fill cells are set aside} -body {
    compare final_other_taps
} -result {differences {{extra instance TAP_1 (sky130_fd_sc_hd__tap_1) in tests/cases/structural/final_other_taps.v} {extra instance TAP_2 (sky130_fd_sc_hd__tapvgnd_1) in tests/cases/structural/final_other_taps.v} {extra instance TAP_3 (sky130_fd_sc_hdll__tapvpwrvgnd_1) in tests/cases/structural/final_other_taps.v}} matched 18 set_aside 1}

test structural-6.10 {a missing final netlist fails} -body {
    compare absent
} -returnCodes error -result {Verilog file tests/cases/structural/absent.v does not exist}

test structural-6.11 {a garbled final netlist fails} -body {
    trecs::structural::compare trecs_probe $cases/garbled.v [list $cases/two_cells.v]
} -returnCodes error -result {tests/cases/structural/garbled.v:4: expected ',' or ')' in instance invert, found '.'}

test structural-6.12 {a final netlist without the top module fails} -body {
    trecs::structural::compare trecs_inc4_rivals $cases/final_mirror.v [list $cases/rivals.v $mirror]
} -returnCodes error -result {no module trecs_inc4_rivals in the files read}

test structural-6.13 {the command passes an equal netlist with a one-line summary} -body {
    command tcl/compare_instances.tcl trecs_inc4_mirror $cases/final_taps.v $mirror
} -result {0 {trecs_inc4_mirror: 18 instances match, 48 tap and fill cells set aside}}

test structural-6.14 {the command names every difference and fails} -body {
    command tcl/compare_instances.tcl trecs_inc4_mirror $cases/final_remastered.v $mirror
} -result {1 {instance invert_a1 is sky130_fd_sc_hd__inv_1 in tests/cases/structural/final_remastered.v and trecs_inv_1 in the structural Verilog
trecs_inc4_mirror: 1 difference between tests/cases/structural/final_remastered.v and the structural Verilog}}

test structural-6.15 {the command fails on a netlist it cannot read} -body {
    command tcl/compare_instances.tcl trecs_inc4_mirror $cases/absent.v $mirror
} -result {1 {compare_instances: Verilog file tests/cases/structural/absent.v does not exist}}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
