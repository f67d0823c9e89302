branch: the first carry node feeds two cells

Vpwr vpwr 0 1.8
Vin in 0 pwl(0 0 0.2n 0 0.3n 1.8)
Xdriver in 0 0 vpwr vpwr c0 trecs_inv_1
X1 vpwr 0 c0 0 0 vpwr vpwr c1 trecs_maj3i_1
X2 0 vpwr c0 0 0 vpwr vpwr c2 trecs_maj3i_1
C1 c1 0 2f
C2 c2 0 2f
.end
