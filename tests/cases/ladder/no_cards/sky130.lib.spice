* The subcircuit names a model that no card defines.

.lib tt
.option scale=1.0u
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l = {l} w = {w}
.ends sky130_fd_pr__nfet_01v8
.endl tt
