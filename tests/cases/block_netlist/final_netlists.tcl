# CASE=NAME openroad -no_init -exit tests/cases/block_netlist/final_netlists.tcl, from the
# project's root, one process a case: a second link_design in one process keeps
# the first design's module name.

# The kit's xor2_1 and ha_1, which have the pins of trecs_xor2_1 and
# trecs_ha_1, stand in for them while the cases are placed, and their
# masters are renamed back in the files written.
set platform $::env(FLOW_HOME)/platforms/sky130hd
set cases tests/cases/block_netlist
set work build/block_netlist/final_netlists
set name $::env(CASE)
file mkdir $work

set channel [open blocks/trecs_inc4_mirror/trecs_inc4_mirror.v]
set mirror [string map {trecs_xor2_1 sky130_fd_sc_hd__xor2_1 trecs_ha_1 sky130_fd_sc_hd__ha_1} [read $channel]]
close $channel
set channel [open $work/mirror.v w]
puts -nonewline $channel $mirror
close $channel

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef lef/trecs.lef
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty lib/trecs__tt_025C_1v80.lib
read_verilog $work/mirror.v
read_verilog $cases/rivals.v

proc placed {top} {
    link_design $top
    initialize_floorplan -die_area {0 0 30 30} -core_area {5 5 25 25} -site unithd
    make_tracks
    place_pins -hor_layers met3 -ver_layers met2
    tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
    global_placement -skip_io -density 0.6
    detailed_placement
}

proc filled {} {
    filler_placement {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
}

switch -- $name {
    final_mirror {
        link_design trecs_inc4_mirror
        set note "the mirror block, linked"
    }
    final_taps {
        placed trecs_inc4_mirror
        filled
        set note "the mirror block with taps and fill"
    }
    final_decap {
        placed trecs_inc4_mirror
        filled
        odb::dbInst_create [ord::get_db_block] [[ord::get_db] findMaster sky130_fd_sc_hd__decap_4] DECAP_0_1
        set note "the mirror block with taps, fill and one decap"
    }
    final_missing {
        placed trecs_inc4_mirror
        odb::dbInst_destroy [[ord::get_db_block] findInst carry3]
        set note "the mirror block with carry3 removed"
    }
    final_remastered {
        placed trecs_inc4_mirror
        # replace_cell leaves a TRECS cell as it is, and swapMaster does not
        set instance [[ord::get_db_block] findInst invert_a1]
        $instance swapMaster [[ord::get_db] findMaster sky130_fd_sc_hd__inv_1]
        set note "the mirror block with invert_a1 on the kit's inv_1"
    }
    final_buffered {
        placed trecs_inc4_mirror
        buffer_ports -buffer_cell sky130_fd_sc_hd__buf_1
        set note "the mirror block with buffer_ports"
    }
    final_rivals {
        placed trecs_inc4_rivals
        filled
        set note "the rivals block of rivals.v, flattened, with taps and fill"
    }
    default {
        error "no case $name"
    }
}

write_verilog $work/$name.v
set channel [open $work/$name.v]
set text [string map {sky130_fd_sc_hd__xor2_1 trecs_xor2_1 sky130_fd_sc_hd__ha_1 trecs_ha_1} [read $channel]]
close $channel
set channel [open $cases/$name.v w]
puts $channel "// Written by OpenROAD's write_verilog from $note, by final_netlists.tcl."
puts -nonewline $channel $text
close $channel
