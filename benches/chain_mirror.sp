chain_mirror: four trecs_maj3i_1 carrying in series, driven by trecs_inv_1

* default for a run by hand, which the corner's later .param overrides
.param vdd=1.8

* measured supply and its copy onto 1 pF
* The copy starts from 0 V. The operating point alone would leave it at the
* leakage current times 1 TOhm, where the relative tolerance swamps the
* charge of the window.
Vpwr vpwr 0 {vdd}
Fcopy copy 0 Vpwr 1
Ccopy copy 0 1p
Rcopy copy 0 1T
.ic v(copy)=0

* carry in
Vin in 0 pwl(0 0 0.2n 0 0.3n {vdd} 4.2n {vdd} 4.3n 0)
Xdriver in 0 0 vpwr vpwr c0 trecs_inv_1

* Odd bits of the mirror block take inverted operands, so A and B swap on
* the second and fourth stage and every stage passes its carry inverted.
X1 vpwr 0 c0 0 0 vpwr vpwr c1 trecs_maj3i_1
X2 0 vpwr c1 0 0 vpwr vpwr c2 trecs_maj3i_1
X3 vpwr 0 c2 0 0 vpwr vpwr c3 trecs_maj3i_1
X4 0 vpwr c3 0 0 vpwr vpwr c4 trecs_maj3i_1

* sum gate loads
C1 c1 0 2f
C2 c2 0 2f
C3 c3 0 2f
C4 c4 0 2f

* ngspice's default chgtol of 1e-14 C exceeds the charge of every node here,
* so its step control never acts and the two energy measures part by up to
* 1%. These two keep them within 0.2%.
.options chgtol=1e-16 trtol=1
.tran 10p 8.2n 0 50p

* delay
.meas tran fall trig v(c0) val='vdd/2' fall=1 targ v(c4) val='vdd/2' fall=1 td=0.2n
.meas tran rise trig v(c0) val='vdd/2' rise=1 targ v(c4) val='vdd/2' rise=1 td=4.2n
.meas tran delay_ps param='max(fall, rise) * 1e12'

* energy over one rising and one falling carry, two edges of four stages
.meas tran charge integ i(Vpwr) from=0.1n to=8.2n
.meas tran copy_start find v(copy) at=0.1n
.meas tran copy_end find v(copy) at=8.2n
.meas tran energy_fj param='-charge * vdd / 8 * 1e15'
.meas tran energy_check_pct param='abs(charge + (copy_end - copy_start) * 1p) / abs(charge) * 100'

.end
