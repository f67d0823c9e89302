* One device on or just past each edge of the case ladders.
.subckt edges A B Y VGND VNB VPB VPWR
X0 Y A nx VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.35 l=0.15
X1 nx B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.36 l=0.15
X2 Y A px VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.41 l=0.15
X3 px B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42 l=0.15
X4 Y B ng VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42 l=0.14
X5 ng A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=0.9 w=0.42 l=0.15
Cw0 A B 2.6817e-16
.ends edges
