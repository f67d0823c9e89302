* trecs_maj3i_1, extracted by Magic
.subckt trecs_maj3i_1 A B C VGND VNB VPB VPWR Y
X0 Y C nx VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=0.95 as=0.1197 ps=1.41 w=0.42 l=0.15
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
Cw1 A VGND 4.128e-17
Cw2 A VNB 1.2846e-16
Cw3 A VPB 1.159e-16
Cw4 A VPWR 3.709e-17
Cw5 A Y 7.23e-18
Cw6 A nx 1.597e-17
Cw7 A px 1.067e-17
Cw8 B C 5.424e-17
Cw9 B VGND 4.619e-17
Cw10 B VNB 2.185e-16
Cw11 B VPB 1.7696e-16
Cw12 B VPWR 4.858e-17
Cw13 B Y 7.51e-17
Cw14 B nx 6.775e-17
Cw15 B px 9.68e-17
Cw16 C VGND 1.477e-17
Cw17 C VNB 1.3984e-16
Cw18 C VPB 8.197e-17
Cw19 C VPWR 1.383e-17
Cw20 C Y 4.837e-17
Cw21 C nx 2.164e-17
Cw22 C px 1.637e-17
Cw23 VGND VNB 4.1657e-16
Cw24 VGND VPB 2.242e-17
Cw25 VGND VPWR 3.524e-17
Cw26 VGND Y 3.449e-17
Cw27 VGND ng 6.53e-18
Cw28 VGND nx 3.6593e-16
Cw29 VNB VPB 6.9336e-16
Cw30 VNB VPWR 3.3384e-16
Cw31 VNB Y 6.01e-17
Cw32 VNB nx 4.283e-17
Cw33 VNB px 2.764e-17
Cw34 VPB VPWR 1.1648e-16
Cw35 VPB Y 2.812e-17
Cw36 VPB nx 7.03e-18
Cw37 VPB px 2.43e-17
Cw38 VPWR Y 3.449e-17
Cw39 VPWR pg 6.53e-18
Cw40 VPWR px 3.6593e-16
Cw41 Y ng 2.66e-18
Cw42 Y nx 4.676e-17
Cw43 Y pg 2.66e-18
Cw44 Y px 4.676e-17
Cw45 ng nx 3.01e-18
Cw46 nx px 2.57e-17
Cw47 pg px 3.01e-18
.ends trecs_maj3i_1
