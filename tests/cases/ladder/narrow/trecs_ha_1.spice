* trecs_ha_1 as extracted, without its wiring
.subckt trecs_ha_1 A B COUT SUM VGND VNB VPB VPWR
X0 VGND A np VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 SUM pn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 SUM pn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.256 ps=1.44 w=0.64 l=0.15
X3 pp A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0896 pd=0.92 as=0.352 ps=1.74 w=0.64 l=0.15
X4 pn B pp VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0896 pd=0.92 as=0.0896 ps=0.92 w=0.64 l=0.15
X5 VPWR gn COUT VPB sky130_fd_pr__pfet_01v8_hvt ad=0.256 pd=1.44 as=0.1696 ps=1.81 w=0.64 l=0.15
X6 VGND gn COUT VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 ng B gn VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X8 VPWR gn pn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.256 pd=1.44 as=0.0896 ps=0.92 w=0.64 l=0.15
X9 gn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0896 pd=0.92 as=0.256 ps=1.44 w=0.64 l=0.15
X10 VGND A ng VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 np B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X12 pn gn np VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X13 VPWR A gn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.352 pd=1.74 as=0.0896 ps=0.92 w=0.64 l=0.15
.ends trecs_ha_1
