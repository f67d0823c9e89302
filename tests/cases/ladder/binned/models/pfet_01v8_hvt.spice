* pfet_01v8_hvt of the binned case set, bins listed from the greatest W
* down, after the subcircuit at file scope

.subckt  sky130_fd_pr__pfet_01v8_hvt d g s b
+
.param  l = 1 w = 1 nf = 1.0 ad = 0 as = 0 pd = 0 ps = 0 mult = 1
msky130_fd_pr__pfet_01v8_hvt d g s b sky130_fd_pr__pfet_01v8_hvt__model l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__pfet_01v8_hvt

.model sky130_fd_pr__pfet_01v8_hvt__model.0 pmos
+ lmin = 1.8e-07 lmax = 0.0001 wmin = 4.2e-07 wmax = 0.0001  $ the long devices
+ level = 54.0
.model sky130_fd_pr__pfet_01v8_hvt__model.1 pmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 5.0e-06 wmax = 0.0001
+ level = 54.0
.model sky130_fd_pr__pfet_01v8_hvt__model.2 pmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 5.0e-6
+ level = 54.0
.model sky130_fd_pr__pfet_01v8_hvt__model.3 pmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 4.2e-7
+ level = 54.0
