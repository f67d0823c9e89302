.subckt trecs_unused_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={nfet} l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={nfet} l=0.15
.ends trecs_unused_1
