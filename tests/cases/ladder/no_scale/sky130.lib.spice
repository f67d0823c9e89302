* The set scales no instance geometry.

.lib tt
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w}
.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.6e-07 wmax = 3.9e-7
+ level = 54.0
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7
+ level = 54.0
.ends sky130_fd_pr__nfet_01v8
.endl tt
