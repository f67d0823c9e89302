* a probe cell written here
+ w=0.42
.subckt trecs_probe_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends trecs_probe_1
