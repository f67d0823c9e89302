Carry chain benches
===================

A chain bench holds four carry cells in series with every bit propagating, so that only the carry nodes switch. Sign-off runs each bench at tt and ss on the netlists that `signoff extract` writes, and judges its figures against the specification rows and goals of signoff/trecs.limits.toml. The benches are plain ngspice decks in benches/, which sign-off completes with the models, the temperature and the corner's supply.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Carry cells
     - Side inputs A and B, stages 1 to 4
   * - chain_mirror
     - benches/chain_mirror.sp
     - 4 x trecs_maj3i_1
     - 1 0, 0 1, 1 0, 0 1
   * - chain_maj3
     - benches/chain_maj3.sp
     - 4 x sky130_fd_sc_hd__maj3_1
     - 1 0 on every stage

The side inputs follow the incrementing operation of the blocks (A = 1111, B = 0000). The mirror block inverts the operands of its odd bits, so A and B swap on the second and fourth stage of chain_mirror, and each of its stages passes the carry inverted. The carry enters on C in both chains. These are the patterns of the carry sizing sweep of reports/sizing.md, and the benches keep them, so that the sweep and sign-off measure the same chains.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Driver
     - trecs_inv_1 on the measured supply, from a straight ramp of 100 ps
   * - Carry in
     - the ramp rises at 0.2 ns and falls at 4.2 ns
   * - Loads
     - 2 fF to ground on each of c1 to c4, a fixed load of the bench. The sum gates of the mirror block put the B input of trecs_xor2_1 (3.26 fF in the tt Liberty) on c0 to c3 instead.
   * - Supply
     - one source, Vpwr, feeds the driver and the four cells
   * - Transient
     - to 8.2 ns, adaptive steps of at most 50 ps, chgtol = 1e-16 and trtol = 1

The driver shares the measured supply, so the energy that a carry cell draws from the previous stage is counted, and the reference chain holds a cell of this library, which sign-off requires of a bench with binding rows.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Definition
   * - delay_ps
     - ps
     - the worse of the falling and the rising carry, each from 50% of c0, the driver's output, to 50% of c4, the fourth carry
   * - energy_fj
     - fJ
     - the supply energy from 0.1 ns to 8.2 ns, over one rising and one falling carry in, divided by 8 (two edges, four stages)
   * - energy_check_pct
     - %
     - the difference of the two energy measures, as a share of the first

The first energy measure integrates the current of Vpwr with `.meas integ`. The second is taken in the same run. A current-controlled current source copies the current of Vpwr into a 1 pF capacitor, and the change of its voltage over the window gives the charge. The capacitor has 1 TOhm to ground, because without a DC path the operating point is singular. Its node starts at 0 V through `.ic`, because the operating point alone would leave it at the leakage current times 1 TOhm, where the relative tolerance of the node swamps the tens of millivolts that the window adds.

Transient tolerances
--------------------

Both decks set chgtol = 1e-16 and trtol = 1. At ngspice's default chgtol of 1e-14 C, which exceeds the charge of every node of a chain, the truncation error control never acts and the steps ride the 50 ps ceiling. The runs below show the need. Each is a deck that tcl/trecs/chain.tcl writes for the bench, run by ngspice 45 under spice/.spiceinit, once as written, once with its .options line taken out, and once with steps of at most 1 ps. The chain_mirror runs were made at the previous landing, with every device of trecs_maj3i_1 at 0.42 um.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - energy_check_pct, default tolerances
     - energy_check_pct, as written
     - delay_ps, default, as written, 1 ps steps
     - energy_fj, default, as written, 1 ps steps
   * - chain_maj3, tt
     - 0.878
     - 0.023
     - 1288.6, 1279.9, 1280.2
     - 23.249, 23.108, 23.085
   * - chain_maj3, ss
     - 0.137
     - 0.012
     - 2262.6, 2257.5, 2257.5
     - 18.382, 18.376, 18.369
   * - chain_mirror, tt
     - 0.013
     - 0.004
     - 692.7, 690.7, 690.6
     - 10.212, 10.245, 10.236
   * - chain_mirror, ss
     - 0.064
     - 0.074
     - 1261.7, 1261.7, 1261.6
     - 8.160, 8.178, 8.182

With the default tolerances chain_maj3 at tt leaves its two measures 0.88% apart, 0.12 short of the 1% that the rows chain_maj3_energy_check and chain_mirror_energy_check allow, and its delay 8.4 ps off the run with 1 ps steps. As written, every delay lies within 0.4 ps and every energy within 0.15% of that run.

Results
-------

The figures below are those of `signoff run signoff/trecs.toml` (signoff 1.6c) in the run of .ci/run on a clean clone on 2026-12-21, from its report build/signoff/trecs/report.json. Ratios are to the maj3_1 chain at the same corner.

.. list-table::
   :header-rows: 1

   * - Chain
     - delay_ps tt
     - delay_ps ss
     - energy_fj tt
     - energy_fj ss
     - Delay ratio tt, ss
     - Energy ratio tt, ss
     - EDP ratio tt, ss
   * - 4 x sky130_fd_sc_hd__maj3_1
     - 1279.9
     - 2257.5
     - 23.11
     - 18.38
     -
     -
     -
   * - 4 x trecs_maj3i_1
     - 546.6
     - 919.1
     - 10.88
     - 8.72
     - 0.427, 0.407
     - 0.471, 0.474
     - 0.201, 0.193

The goals are at most 0.5 of the reference delay, 0.6 of its energy and 0.25 of its energy-delay product, and the mirror meets all three at both corners on these benches. With the sum gates of the mirror block on c0 to c3 of both chains in place of the 2 fF, it misses the energy-delay goal at tt. Its widths come from the carry sizing sweep of reports/sizing.md, whose rule asks for at most 0.45 of the reference delay. Sign-off computes each ratio from its own rows.

With every device at 0.42 um, point p001 of that sweep, the mirror reaches 690.7 ps and 1261.7 ps, 0.540 and 0.559 of the reference. The review measured 682 ps and 9.8 fJ at tt for those widths, against 690.7 ps and 10.24 fJ here. At the previous landing the decks that `signoff sim signoff/trecs.toml BENCH --corner tt` writes were run again with the schematic of trecs_inv_1 as the driver, and with the layout of trecs_maj3i_1 from commit 9fd50b4, before its B and Y pins moved onto tracks of their own. Those runs gave 682.3 ps and 9.78 fJ, so the extracted driver adds about 0.37 fJ to each chain through its drain and source areas, and the pins' wiring adds 7.6 ps and 0.1 fJ.

Independent estimates
---------------------

Sign-off runs the benches but does not check their figures against anything else, so two tests hold them to estimates made another way, at tt.

Delay
~~~~~

tests/delay_estimate.test runs each bench at tt with tcl/trecs/chain.tcl and times the same chain with OpenSTA, through tcl/trecs/timing.tcl. OpenSTA reads the project's tt Liberty, and for chain_maj3 the PDK's as well, with an input transition of 60 ps (the 20% to 80% part of the 100 ps ramp) and the bench's 2 fF on each of c1 to c4 beside the pin capacitance of the next stage. The path delay is the arrival at the fourth carry less the arrival at the driver's output, for each edge. Each edge and delay_ps must lie within 15% of OpenSTA. The figures below are from the run of .ci/run on a clean clone on 2026-12-21, whose OpenSTA logs are build/tests/delay_estimate/sta/BENCH/BENCH.log.

.. list-table::
   :header-rows: 1

   * - Chain
     - Edge of c0 and c4
     - Bench ps
     - OpenSTA ps
     - Difference
   * - chain_mirror
     - fall
     - 546.6
     - 568.6
     - -3.9%
   * - chain_mirror
     - rise
     - 545.0
     - 518.4
     - +5.1%
   * - chain_maj3
     - fall
     - 1279.9
     - 1445.0
     - -11.4%
   * - chain_maj3
     - rise
     - 716.6
     - 680.4
     - +5.3%

The two edges of the mirror chain differ by under 1%, so only chain_maj3, whose falling carry takes 1.8 times its rising one, shows that a swapped edge falls outside the band. The test plants both that swap and a factor of 2. OpenSTA's falling mirror path is 4.0% slower than the bench because the Liberty takes the C arc of trecs_maj3i_1 at its slowest side state, while the bench alternates A and B from stage to stage.

Energy
~~~~~~

tests/estimate.test runs chain_mirror at tt and compares energy_fj with half the switched capacitance times VDD squared, per edge and stage, within 25%. Every capacitance comes from ngspice itself, through tcl/trecs/estimate.tcl. One run of the bench's deck holds a control block that sets the carry in low, takes the operating point, sets it high and takes it again, and prints each state's values. The switched nodes are those that follow the carry, c0 to c4 and the inner nodes x1.pg, x2.ng, x3.pg and x4.ng, which the test also finds swinging in the transient while the others stay near a rail.

.. list-table::
   :header-rows: 1

   * - Kind
     - Taken from
   * - Intrinsic
     - BSIM4's terminal charges qg, qd, qs and qb, as their change between the two states
   * - Overlap
     - cgso, cgdo and cgbo, which hold the fringe capacitance and do not change with bias
   * - Junction
     - capbd and capbs, the mean of the two states
   * - Wiring
     - the extracted capacitors of each cell, as ngspice reads them
   * - Load
     - the bench's 2 fF capacitors

Each capacitance counts C times the change of voltage across it at each switched end, so one between two carries that move apart counts four times over. The test writes its figures to build/tests/estimate/figures.txt. In the run of .ci/run on a clean clone on 2026-12-21 the switched capacitance came to 28.42 fF, which gives 11.51 fJ, and the bench's 10.88 fJ lies 5.5% below it.

.. list-table::
   :header-rows: 1

   * - Node
     - Load fF
     - Wiring fF
     - Intrinsic fF
     - Overlap fF
     - Junction fF
   * - c0
     - 0
     - 0.793
     - 1.429
     - 0.930
     - 0.843
   * - c1 and c3, each
     - 2
     - 0.902
     - 1.387
     - 0.899
     - 0.895
   * - c2
     - 2
     - 0.902
     - 1.373
     - 0.898
     - 0.895
   * - c4
     - 2
     - 0.490
     - 0.501
     - 0.440
     - 0.895
   * - x1.pg and x3.pg, each
     - 0
     - 0.006
     - 0.149
     - 0.047
     - 0.206
   * - x2.ng and x4.ng, each
     - 0
     - 0.007
     - 0.136
     - 0.157
     - 0.223

Twice energy_fj misses by +89% and an estimate without the half by -53%, and the test holds both outside the band. The test also builds and extracts one point of the carry sizing sweep, with every device at its widest (nfets 0.65 um, pfets 1.0 um), as the sweep builds it, and holds that point's energy_fj at tt to its own estimate within 25%. In the same run it gave 14.16 fJ against an estimate of 15.04 fJ, 5.9% below, and its estimate must exceed that of the committed widths. It also measures each stage of the chain and checks that the stage delays add up to the bench's within 2%. Stage edges taken with the wrong sense fail there, the rising ones in ngspice and the falling ones as stages longer than the whole chain.
