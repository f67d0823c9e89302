* A device of two fingers.
.subckt fingers A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.84 l=0.15 nf=2
.ends fingers
