* a probe cell written here, with the comments that ngspice drops
.subckt other A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends other
.subckt trecs_probe_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; pull-down
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 $ drawn by hand
  $ a whole line of comment
.ends trecs_probe_1
