.subckt trecs_ha_1 A B COUT SUM VGND VNB VPB VPWR

* generate, gn = !(A & B)
MNA  ng A VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MNB  gn B ng   VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MPA  gn A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
MPB  gn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15

* carry out
MNC  COUT gn VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MPC  COUT gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15

* propagate, pn = !((A | B) & gn)
MNPA np A  VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MNPB np B  VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MNPG pn gn np   VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MPPA pp A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
MPPB pn B  pp   VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
MPPG pn gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15

* sum
MNS  SUM pn VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MPS  SUM pn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
.ends trecs_ha_1
