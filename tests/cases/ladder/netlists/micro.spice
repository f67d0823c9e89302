* A width given with a unit suffix.
.subckt micro A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42u l=0.15
.ends micro
