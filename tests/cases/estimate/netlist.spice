* two inverters, one written as a schematic and one as Magic extracts
.subckt hand A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends hand

.subckt extracted A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52
+ as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 1.2e-16
.ends extracted

Vpwr vpwr 0 1.8
Vin in 0 pwl(0 0 100p 0 200p 1.8)
X1 in 0 0 vpwr vpwr mid hand
X2 mid 0 0 vpwr vpwr y extracted
Cload y 0 2f
.tran 1p 1n
.end
