* trecs_inv_1 with its output split by a resistor
.subckt trecs_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.18525 ps=1.87 w=0.65 l=0.15
X1 Y2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
Cw0 A VGND 4.922e-17
Rw0 Y Y2 12.5
.ends trecs_inv_1
