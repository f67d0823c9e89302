.subckt trecs_maj3i_1 A B C VGND VNB VPB VPWR Y

* pull-down, carry through C or generate through the A B stack
MNA  nx A VGND VNB sky130_fd_pr__nfet_01v8 w={n_carry} l=0.15
MNB  nx B VGND VNB sky130_fd_pr__nfet_01v8 w={n_carry} l=0.15
MNC  Y  C nx   VNB sky130_fd_pr__nfet_01v8 w={n_carry} l=0.15
MNG  ng A VGND VNB sky130_fd_pr__nfet_01v8 w={n_rest} l=0.15
MNH  Y  B ng   VNB sky130_fd_pr__nfet_01v8 w={n_rest} l=0.15

* pull-up, the mirror of the pull-down
MPA  px A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={p_carry} l=0.15
MPB  px B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={p_carry} l=0.15
MPC  Y  C px   VPB sky130_fd_pr__pfet_01v8_hvt w={p_carry} l=0.15
MPG  pg A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={p_rest} l=0.15
MPH  Y  B pg   VPB sky130_fd_pr__pfet_01v8_hvt w={p_rest} l=0.15
.ends trecs_maj3i_1
