* A model that the case sets do not define.
.subckt lvt A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42 l=0.15
.ends lvt
