Device models
=============

The device model study records, for every device of every extracted cell, the model card that ngspice chose and the geometry that it simulated. It reads both model sets of the PDK. The continuous set in libs.tech/combined is the one that characterisation and sign-off simulate. The binned set in libs.tech/ngspice is read at tt for comparison. The study never predicts a bin from the edges. It records the bin and the effective sizes exactly as ngspice printed them.

Runs
----

`make bins` runs `tclsh char/bins.tcl build/bins/bins.csv`, which writes one deck per model set and corner and runs the three decks side by side, each as one ngspice process in its own folder. The folders lie beside the report, in build/bins/bins_ngspice/RUN/, so a report written elsewhere leaves the build's decks and logs alone. `make views` copies the report to reports/bins.csv. A deck holds every cell of the cell table as its extracted subcircuit from build/extracted/, written by the project's deck writer, and places each cell under a short instance name (x1, x2 and so on) because the dump's name columns are 21 characters wide. Every input is tied to 0 V, VPWR and VPB to the corner's supply, and VGND and VNB to 0 V. The deck ends with a bare .op and has no control block, so ngspice prints every model card and every device's operating point.

.. list-table::
   :header-rows: 1

   * - Run
     - Model set
     - Library
     - Corner
     - Supply
     - Temperature
     - ngspice time
   * - combined_tt
     - continuous
     - libs.tech/combined/sky130.lib.spice
     - tt
     - 1.80 V
     - 25 C
     - 9.2 s
   * - combined_ss
     - continuous
     - libs.tech/combined/sky130.lib.spice
     - ss
     - 1.60 V
     - 100 C
     - 8.9 s
   * - binned_tt
     - binned
     - libs.tech/ngspice/sky130.lib.spice
     - tt
     - 1.80 V
     - 25 C
     - 23.0 s

The times are the elapsed times that ngspice printed in one run of `make bins` at commit 8de4d04, with the three decks side by side, model loads included, pinned to 2 cores with taskset on a machine shared with other work. The whole command took 26.0 s. Each run reads spice/.spiceinit through SPICE_USERINIT_DIR, so it simulates in sign-off's compatibility mode.

The options `-runs` and `-cells` choose fewer runs and cells. `tclsh char/bins.tcl REPORT -runs combined_tt -cells trecs_maj3i_1` runs the continuous tt deck for one cell only, which is what a sign-off fault command needs. A list that is empty or names a run or cell twice is refused before any deck is written, and so is a netlist that the characteriser's netlist reader refuses (TRECS cell library, section Characterisation), such as one that gives a device parameter with a unit suffix.

Report
------

reports/bins.csv holds one row per extracted device, model set and corner. Its first line says that it is generated, by which command, from which netlists, through which decks and with which ngspice version. The dump carries no version line, so the version is the one that `ngspice -v` prints for the ngspice on the PATH.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - cell, device
     - the cell and the device's name in its extracted netlist
   * - type
     - the PDK device without its prefix, such as nfet_01v8 or pfet_01v8_hvt
   * - model_set, corner
     - continuous or binned, and tt or ss
   * - w_um, l_um
     - the drawn width and length in um, as the netlist gives them
   * - card
     - the model card's name as printed, cut to the name column
   * - lmin_m, lmax_m, wmin_m, wmax_m
     - the bin that ngspice chose, in m, as printed
   * - weff_m, leff_m
     - the effective width and length, in m, as printed
   * - vth_v
     - the threshold at the deck's bias, in V, as printed

The report is written to a temporary file that is renamed over the old one, so a run that fails leaves the old report as it was.

Reading the dump
----------------

The reader in tcl/trecs/bins.tcl knows every kind of line that these decks make ngspice print, and refuses any other. A transistor's column is mapped to its device by the instance path before the ':' of its card's name, for example x2.x3 in x2.x3:phighvt_model.4. The continuous set's card names keep the bin's number, but the binned set's are cut to sky130_fd_pr__n and sky130_fd_pr__p, so only the printed edges tell its bins apart.

The reader refuses a run in each of these cases, and the driver prints the reason.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - ngspice exits with an error or prints an error line
     - the run, the cell and device that ngspice quotes, the log, and then up to three of ngspice's own lines, such as "could not find a valid modelname" when a deck gives a width with a unit suffix (W=0.42u)
   * - the log lacks "Compatibility modes selected: hs a"
     - the missing line
   * - a line of no known kind
     - the line and its number
   * - a table row with more or fewer values than columns, or a value that is not a number
     - the line, the row and the value
   * - a placed device missing from the dump, or a dumped device that the deck never placed
     - the instance path, cell and device
   * - a printed w or l that differs from the drawn size
     - both sizes
   * - a dump that stops before ngspice's closing lines
     - the cut

Rows such as lintnoi, printed as <<NAN, error = 7>>, appear in every clean dump and are read as no value. A row that the report records and that has no value is an error. The binned set's own subcircuits make ngspice print "Warning: m=xx on .subckt line will override multiplier m hierarchy!" on every load, and the reader accepts that one line before the compatibility note.

Bins of the library's devices
-----------------------------

Every device is drawn at L = 0.15 um and falls in the length bin from 0.15 to 0.18 um in all three runs. The width bins are these, in um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Drawn W
     - Continuous, tt and ss
     - Binned, tt
   * - trecs_inv_1
     - X0, nfet_01v8
     - 0.65
     - 0.55 to 1.0
     - 0.64 to 0.65
   * - trecs_inv_1
     - X1, pfet_01v8_hvt
     - 1.0
     - 1.0 to 3.0
     - 1.0 to 1.12
   * - trecs_xor2_1
     - X2, X4, X6, X7, X9, nfet_01v8
     - 0.42
     - 0.42 to 0.55
     - 0.42 to 0.52
   * - trecs_xor2_1
     - X0, X1, X3, X5, X8, pfet_01v8_hvt
     - 0.64
     - 0.55 to 1.0
     - 0.64 to 0.7
   * - trecs_ha_1
     - X0, X1, X6, X7, X10, X11, X12, nfet_01v8
     - 0.42
     - 0.42 to 0.55
     - 0.42 to 0.52
   * - trecs_ha_1
     - X2, X3, X4, X5, X8, X9, X13, pfet_01v8_hvt
     - 0.64
     - 0.55 to 1.0
     - 0.64 to 0.7
   * - trecs_maj3i_1
     - X0, X3, X6, X8, X9, nfet_01v8
     - 0.42
     - 0.42 to 0.55
     - 0.42 to 0.52
   * - trecs_maj3i_1
     - X5, X7, pfet_01v8_hvt
     - 0.42
     - 0.42 to 0.55
     - 0.42 to 0.54
   * - trecs_maj3i_1
     - X1, X2, X4, pfet_01v8_hvt
     - 0.64
     - 0.55 to 1.0
     - 0.64 to 0.7

The figures come from the same run of `make bins`, through the decks build/bins/bins_ngspice/combined_tt/bins.spice, build/bins/bins_ngspice/combined_ss/bins.spice and build/bins/bins_ngspice/binned_tt/bins.spice.

The inverter's pfet lies on an edge of both sets and ngspice took the bin above the edge in each. The 0.42 um devices lie on the lowest width edge of the continuous set and on an inner edge of the binned set, and ngspice took the bin above. The 0.64 um pfets lie inside the continuous bin from 0.55 to 1.0 um and on the lower edge of the binned bin from 0.64 to 0.7 um, as the report shows. The inverter's nfet lies on an edge of the binned set only. There ngspice took the bin below, from 0.64 to 0.65 um, although the binned nfet_01v8 cards at tt also hold a bin from 0.65 to 0.74 um at this length. A width on an edge therefore does not always fall into the upper bin, which is why the study records the printed bin instead of deriving it.

Effective width and length
--------------------------

The effective sizes follow the card's wint and lint. In every row of the three runs weff equals W less twice wint and leff equals L less twice lint, to the printed digits. The nfet's channel is shorter than drawn, and the pfet_01v8_hvt's is longer, because its lint is negative.

.. list-table::
   :header-rows: 1

   * - Run
     - Type
     - wint (nm)
     - lint (nm)
     - weff (um) for the drawn W
     - leff (um) for L = 0.15 um
   * - combined_tt
     - nfet_01v8
     - 21.859
     - 11.932
     - 0.606282 at 0.65, 0.376282 at 0.42
     - 0.126136
   * - combined_tt
     - pfet_01v8_hvt
     - 9.364
     - -11.76
     - 0.981272 at 1.0, 0.401272 at 0.42
     - 0.17352
   * - combined_ss
     - nfet_01v8
     - 44.359
     - 6.432
     - 0.561282 at 0.65, 0.331282 at 0.42
     - 0.137136
   * - combined_ss
     - pfet_01v8_hvt
     - 31.864
     - -17.26
     - 0.936272 at 1.0, 0.356272 at 0.42
     - 0.18452
   * - binned_tt
     - nfet_01v8
     - 21.859
     - 11.932
     - 0.606282 at 0.65, 0.376282 at 0.42
     - 0.126136
   * - binned_tt
     - pfet_01v8_hvt
     - 9.364
     - -20.26
     - 0.981272 at 1.0, 0.401272 at 0.42
     - 0.19052

The wint and lint figures are the model table rows of the logs build/bins/bins_ngspice/RUN/bins.log of the same run of `make bins`. The report holds weff and leff but not wint and lint.

tests/bins.test compares the weff and leff of the inverter's nfet from a continuous tt dump with this estimate, within 2%. It uses the nfet because a factor of 2 on wint moves its estimate by 7.2%, while on the inverter's pfet at 1.0 um it moves the estimate by only 1.9%, which the band would let through.

Compatibility mode on a bin edge
--------------------------------

The compatibility mode decides which bin takes a device drawn on an edge. Reading a SKY130 device model (section What a bin is) finds the bin from 0.84 to 1.0 um for nfet_01v8 at W = 1 um and L = 0.15 um. The same device was run alone in each model set, once with spice/.spiceinit and once without any compatibility mode. The decks are build/bins/edge/nfet_combined.spice and build/bins/edge/nfet_ngspice.spice, which differ only in the folder of the .lib line (combined or ngspice), with PDK_ROOT at /opt/pdk.

.. code-block:: text

   * nfet_01v8 at W = 1.0 um, combined tt
   .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
   .temp 25
   Vd d 0 1.8
   Vg g 0 1.8
   X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
   .op
   .end

From the project folder, each deck ran with the mode as `SPICE_USERINIT_DIR=$PWD/spice ngspice -b DECK` and without it as `HOME=$PWD/build/bins/edge/nomode SPICE_USERINIT_DIR=$PWD/build/bins/edge/nomode ngspice -b DECK`, where nomode is an empty folder. The logs printed "Compatibility modes selected: hs a" and "No compatibility mode selected!" respectively.

.. list-table::
   :header-rows: 1

   * - Model set
     - Mode
     - Bin (um)
     - Card as printed
     - vth (V)
   * - continuous
     - hsa
     - 1.0 to 3.0
     - nshort_model.32
     - 0.777208
   * - continuous
     - none
     - 0.55 to 1.0
     - nshort_model.40
     - 0.777208
   * - binned
     - hsa
     - 1.0 to 1.26
     - sky130_fd_pr__nfet
     - 0.770725
   * - binned
     - none
     - 0.84 to 1.0
     - sky130_fd_pr__nfet
     - 0.770725

Without a mode the binned set picks the reference document's bin, and under hsa both sets pick the bin above the edge. Within each set vth, weff (0.956282 um) and leff (0.126136 um) printed the same in both bins at this bias, but the cards differ, so a run without the mode would record bins that sign-off never simulates. Every project run therefore reads spice/.spiceinit, and the reader refuses a log without the compatibility line.
