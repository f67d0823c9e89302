* trecs_maj3i_1 without its wiring, with the C gate's nfet at W = 0.35 um.
* Magic names an nfet narrower than 0.42 um sky130_fd_pr__special_nfet_01v8.
.subckt trecs_maj3i_1 A B C VGND VNB VPB VPWR Y
X0 Y C nx VNB sky130_fd_pr__special_nfet_01v8 ad=0.1113 pd=0.95 as=0.1197 ps=1.41 w=0.41 l=0.15
X1 nx A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 ng B Y VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1113 ps=0.95 w=0.42 l=0.15
X3 px A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 VPWR A pg VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 pg B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1113 ps=0.95 w=0.42 l=0.15
X6 VGND B nx VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X7 VGND A ng VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0567 ps=0.69 w=0.42 l=0.15
X8 Y C px VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1197 ps=1.41 w=0.42 l=0.15
X9 VPWR B px VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 A B 2.6817e-16
.ends trecs_maj3i_1
