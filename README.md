# TRECS

TRECS is a standard-cell library for the SKY130 process, drawn to answer one question: which carry topology costs the least energy per operation at 1.8 V once it is laid out and extracted. Three rival carry chains are drawn as cells and measured beside a chain of the PDK's `sky130_fd_sc_hd__maj3_1`. The cells share the unithd site and rails of `sky130_fd_sc_hd`, so they abut the PDK's own cells in one row.

## Cells

| cell | function | sites | devices |
|---|---|---|---|
| trecs_inv_1 | Y = !A | 3 | nfet 0.65 um, pfet 1.0 um |
| trecs_xor2_1 | X = A ^ B | 7 | NOR2 feeding an AOI21, 10 devices, nfet 0.42 um, pfet 0.64 um |
| trecs_ha_1 | COUT = A & B, SUM = A ^ B | 12 | NAND2 and inverter, OAI21 and inverter, 14 devices, nfet 0.42 um, pfet 0.64 um |
| trecs_maj3i_1 | Y = !((A & B) \| (A & C) \| (B & C)) | 7 | mirror majority, 10 devices, nfet 0.42 um, pfet 0.64 um on the carry path and 0.42 um in the A B stack |

The cell table in `cells/library.tcl` holds each cell's sites, pins, function and device widths. Each cell has a Magic script, `cells/CELL/layout.tcl`, that paints and labels it, and a schematic, `cells/CELL/CELL.spice`, written apart from the layout. Each device of the schematic gives its width as `w={NAME}`, where NAME is one of the cell's widths in the table, so the layout and the schematic take the same figure. tcl/write_schematic.tcl fills in the widths and writes build/schematics/CELL.spice, the schematic that sign-off and extraction read. The widths of `trecs_maj3i_1` come from the carry sizing sweep in `reports/sizing.md`. The doc folder holds the reference manual.

## Blocks

Each rival carry chain is built into a 4-bit incrementer block, {CO, S} = A + B + CI, from a structural netlist in blocks/NAME/. OpenROAD-flow-scripts places and routes it on the sky130hd platform with the TRECS views added, and the flow is set up to leave the netlist as written. doc/blocks.rst describes the flow, the floorplan rule and the checks.

| block | contents | in sign-off |
|---|---|---|
| trecs_inc4_mirror | the mirror rival, 18 TRECS cells | a cell with row = false: drc, lvs, pex, logic |
| trecs_inc4_rivals | every rival built so far | the routed block |

## Carry benches

Each carry chain is measured by a bench of four carry cells in series, driven by trecs_inv_1 on the measured supply with 2 fF on every carry node. Sign-off runs the benches at tt and ss on the extracted cells and judges their rows and goals. doc/chains.rst gives the definitions and the signed-off figures.

| bench | deck | cells |
|---|---|---|
| chain_mirror | benches/chain_mirror.sp | 4 x trecs_maj3i_1 |
| chain_maj3 | benches/chain_maj3.sp | 4 x sky130_fd_sc_hd__maj3_1, the reference |

## Carry sizing

`make sizing` sets the widths of a carry cell from its extracted layout. Each point of a grid of widths, one width per group of devices in the cell table, is drawn by the cell's own layout script as a cell of its own in build/sizing/POINT/. Sign-off's drc checks it there, `signoff extract` matches it against that point's schematic, and the chain bench runs on it at tt and ss, once extracted and once as a schematic. A point whose layout, DRC or extraction fails is dropped and listed. Among the other points, the one of least energy at tt whose chain delay is at most 0.45 of the maj3_1 chain at both corners is chosen. Each point runs as a worker process, one per core, with one single-threaded ngspice process per simulation. The sweep writes reports/sizing.md, which names its run.

## Views

| view | file | written by |
|---|---|---|
| LEF | lef/trecs.lef | Magic's `lef write`, merged by tcl/write_lef.tcl |
| Liberty, tt | lib/trecs__tt_025C_1v80.lib | char/characterise.tcl, from the extracted netlists |
| Liberty, ss | lib/trecs__ss_100C_1v60.lib | char/characterise.tcl, from the extracted netlists |
| Verilog | verilog/trecs.v | tcl/write_verilog.tcl, from the cell table and the tt Liberty |

Every view is generated. `make views` copies the freshly built ones over the committed ones, and sign-off fails when the two differ. The LEF merge refuses a MACRO whose pins or size differ from the cell table, and then leaves the old file in place. The characteriser runs the extracted netlist of each cell with the continuous models of libs.tech/combined, one single-threaded ngspice process per cell, corner and related pin. The reference manual in doc/library.rst gives its definitions, and doc/device_models.rst the device model study.

## Verilog models

Each module of verilog/trecs.v assigns its outputs from the cell's function and carries a specify block with one path delay for each input on which an output depends.

    specify
        (A => Y) = (0.1385944, 0.08125678);
    endspecify

The first figure is cell_rise and the second cell_fall, in ns under the file's 1ns/1ps timescale. Every delay is read at one point of the tt tables, the fourth of seven values on each axis.

| axis | index value |
|---|---|
| input slew | 0.1224745 ns |
| output load | 0.0088218 pF |

The load is about four inputs of drive-1 hd cells, whose median pin capacitance in the PDK's tt Liberty is 2.3 fF. Where the Liberty splits an arc into several timing groups, the path takes the greatest rise and the greatest fall among them. Icarus Verilog applies the delays only with -gspecify. Timing comes from the Liberty through STA, and the delays serve gate-level simulation.

## Tools

The build needs Magic, ngspice, Netgen, KLayout, Icarus Verilog, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (/opt/orfs/flow by default), tclsh 8.6 with tcllib, GNU make and the PDK under `PDK_ROOT` (sky130A). It also needs `signoff`, the sign-off command of this workplace, which judges the library against the specification in `signoff/trecs.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on rows of `signoff/pending`, each of which names what is still missing.

Every ngspice run of the project reads `spice/.spiceinit` through `SPICE_USERINIT_DIR`, which the Makefile sets. It selects the same compatibility mode as sign-off, on which the choice of model bin depends.

## Use

Build every cell and view from source:

    make all

Run the tests and sign-off:

    make test

| make target | writes |
|---|---|
| cells | build/gds/CELL.gds, build/mag/CELL.mag and build/lef/cells/CELL.lef, one Magic process per cell |
| lef | build/lef/trecs.lef |
| verilog | build/verilog/trecs.v |
| extract | build/extracted/CELL.spice for every cell and for sky130_fd_sc_hd__maj3_1, by `signoff extract` |
| char | build/lib/trecs__tt_025C_1v80.lib and build/lib/trecs__ss_100C_1v60.lib, JOBS ngspice processes at once (the core count by default) |
| bins | reports/bins.csv, the device model study, with its decks and logs under build/bins/ |
| ladder | checks every extracted device against the bins of both model sets |
| sizing | reports/sizing.md and build/sizing/POINT/, the carry sizing sweep, about 8 minutes on 8 cores |
| density | reports/density.md, a dense 64-bit chain of trecs_maj3i_1 routed once in build/density/, outside CI |
| blocks | build/blocks/NAME/ for every block, one flow run folder each, NUM_CORES threads per flow (2 by default) |
| schematics | build/schematics/NAME.spice, each cell's schematic with the table's widths and each block's schematic from its structural Verilog |
| views | the committed LEF, Liberty and Verilog, from build/ |
| test | the tcltest suites, then `signoff run signoff/trecs.toml` |

A cell's rule fails when Magic loads a technology other than sky130A, when a layout script names a layer that Magic does not know, and when Magic does not rewrite both of the cell's views. It prints the cause, with the script's line where there is one, and leaves no target behind. Magic's whole log is in build/logs/CELL.magic.log.

`.ci/run` installs what it uses, runs both commands with an empty home folder, and prints each step's time and the pending list.
