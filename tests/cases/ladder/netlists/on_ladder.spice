* Every device on both case ladders.
.subckt on_ladder A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=0.9 as=0.1 ps=0.9 w=1 l=0.15
.ends on_ladder
