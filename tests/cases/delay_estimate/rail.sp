rail: a carry cell with its VPWR on ground

Vpwr vpwr 0 1.8
Vin in 0 pwl(0 0 0.2n 0 0.3n 1.8)
Xdriver in 0 0 vpwr vpwr c0 trecs_inv_1
X1 vpwr 0 c0 0 0 vpwr 0 c1 trecs_maj3i_1
C1 c1 0 2f
.end
