.subckt trecs_probe_1 A VGND VNB VPB VPWR Y
Cw0 A Y 1.2e-16
.ends trecs_probe_1
