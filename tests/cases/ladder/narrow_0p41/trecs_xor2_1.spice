* trecs_xor2_1 as extracted, without its wiring
.subckt trecs_xor2_1 A B VGND VNB VPB VPWR X
X0 VPWR A pn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0896 pd=0.92 as=0.0928 ps=0.93 w=0.64 l=0.15
X1 X nor px VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X2 nor B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 px A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0896 pd=0.92 as=0.0896 ps=0.92 w=0.64 l=0.15
X4 X B ns VNB sky130_fd_pr__nfet_01v8 ad=0.168 pd=1.22 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VPWR B px VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.0896 ps=0.92 w=0.64 l=0.15
X6 VGND A nor VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0609 ps=0.71 w=0.42 l=0.15
X7 ns A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X8 pn B nor VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1696 ps=1.81 w=0.64 l=0.15
X9 VGND nor X VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.168 ps=1.22 w=0.42 l=0.15
.ends trecs_xor2_1
