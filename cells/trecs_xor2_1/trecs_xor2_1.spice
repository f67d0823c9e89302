.subckt trecs_xor2_1 A B VGND VNB VPB VPWR X

* nor of the inputs
MNA  nor A   VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MNB  nor B   VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MPA  pn  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
MPB  nor B   pn   VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15

* X = !((A & B) | nor)
MNXA ns  A   VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MNXB X   B   ns   VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MNXN X   nor VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MPXA px  A   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
MPXB px  B   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
MPXN X   nor px   VPB sky130_fd_pr__pfet_01v8_hvt w={pfet} l=0.15
.ends trecs_xor2_1
