TRECS cell library
==================

TRECS is a SKY130 standard-cell library built to compare carry topologies by the energy of one operation at 1.8 V, after layout and extraction. Its cells sit in the rows of sky130_fd_sc_hd and abut that library's cells, so a block can mix both.

Row
---

Every cell is one unithd row high and a whole number of sites wide.

.. list-table::
   :header-rows: 1

   * - Property
     - Value
   * - Height
     - 2.72 um
   * - Site
     - unithd, 0.46 um
   * - Rails
     - metal1, 0.48 um wide and centred on the cell's top (VPWR) and bottom (VGND) edges, with li1 beneath and one mcon per site
   * - Wells
     - nwell from 1.305 um to 2.91 um, 0.19 um past each side, labelled VPB. The substrate is labelled VNB.
   * - Implants
     - nsdm from -0.19 um to 1.015 um, psdm from 1.355 um to 2.91 um and hvtp from 1.25 um to 2.72 um, each across the whole width
   * - Taps
     - none inside a cell. A block places sky130_fd_sc_hd__tapvpwrvgnd_1.
   * - Devices
     - sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um, W at least 0.42 um
   * - Pins
     - li1, with the PDK's pin names. Each signal pin holds a whole mcon centred on a crossing of the sky130hd platform's metal1 tracks, which lie at 0.17 um plus multiples of 0.34 um in both directions. tests/pins.test checks this on lef/trecs.lef.

The implant and threshold bands match those of the PDK's cells, so that neighbours merge them. Each cell script sets them as Magic mask hints through the frame procedure of tcl/trecs/paint.tcl, which also sets the abstract's properties (FIXED_BBOX, LEFclass CORE, LEFsite unithd, LEFsymmetry X Y). Without those properties Magic writes a row cell as CLASS BLOCK with no site.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
   * - trecs_inv_1
     - Y = !A
     - 3
     - 3.75
   * - trecs_maj3i_1
     - Y = !((A & B) | (A & C) | (B & C))
     - 7
     - 8.76

trecs_inv_1
~~~~~~~~~~~

One nfet of 0.65 um and one pfet of 1.0 um share a gate. The pfet width lies on a bin edge of the continuous model set. In a one-device .op run of ngspice 45 at tt under spice/.spiceinit, ngspice took it into the bin from 1.0 um to 3.0 um. The inverter drives the carry in of every chain bench and inverts the operands of the mirror rival's odd bits.

trecs_maj3i_1
~~~~~~~~~~~~~

The mirror majority gate has ten devices. The pull-down joins Y to VGND either through C in series with A and B in parallel, or through A and B in series, and the pull-up is the same network of pfets to VPWR. Since the function is self-dual, one cell serves both carry polarities of a ripple chain.

Each type of device lies in one diffusion strip, with the gates in the order C, B, A, A, B.

.. list-table::
   :header-rows: 1

   * - Strip
     - Nodes and gates from left to right
   * - nfet
     - nx, C, Y, B, ng, A, VGND, A, nx, B, VGND
   * - pfet
     - px, C, Y, B, pg, A, VPWR, A, px, B, VPWR

The two A gates share a poly bar and one contact. The two B gates are joined by metal1 above the row of gate contacts, and that metal1 is part of pin B. The inner nodes nx and px each join two contacts of their strip through metal1 running over the strip, which the LEF lists as an obstruction. C sits at the strip's end, so no metal crosses its pin. The device widths come from the carry sizing sweep below. The layout script reads them from the cell table, and the schematic states them again, so that LVS compares the two.

Carry sizing
------------

Each rival's carry cell is sized before it is drawn, by a schematic sweep of its four-stage chain against the extracted chain of sky130_fd_sc_hd__maj3_1. Both chains are driven by the schematic of trecs_inv_1 from a 100 ps ramp, with 2 fF on each carry node and the driver on the measured supply. Every rival is sized by the same rule, so that the study compares topologies and not where each sweep stopped. The rule, the table of every point and the chosen widths are in reports/sizing.md, which `make sizing` writes.

Benches to come
---------------

The block benches are not written yet. They follow two rules beyond the plan's incrementing operation. Every block input is driven through trecs_inv_1 on the measured supply, since an ideal source would supply the charge that the tg rival draws through its first transmission gate. The operands also change over a full count, with delay taken from the operands as well as from the carry in, since toggling the carry in alone leaves the half adders and the operand, select and propagate inverters quiet. The study names a winner only where the rivals differ by more than the spread over several placements of each block.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Written by
   * - Layout
     - build/gds/CELL.gds
     - Magic, from cells/CELL/layout.tcl through tcl/magic_cell.tcl
   * - Abstract
     - lef/trecs.lef
     - Magic's lef write, merged by tcl/write_lef.tcl
   * - Function
     - verilog/trecs.v
     - tcl/write_verilog.tcl, from cells/library.tcl
   * - Extracted netlist
     - build/extracted/CELL.spice
     - signoff extract

The committed views are regenerated by `make views` and must equal the built ones, which sign-off's rebuilt check compares.
