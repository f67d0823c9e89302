* nfet_01v8 of the continuous case set, bins listed from the greatest W down

* the special nfet takes the regular one's bins
.subckt  sky130_fd_pr__special_nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Xsky130_fd_pr__special_nfet_01v8  d g s b sky130_fd_pr__nfet_01v8 l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__special_nfet_01v8

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + mulu0  = sw_u0_sky130_fd_pr__nfet_01v8
+ delvto = {0.008*8/l+0.992}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.02E-5 wmin = 7E-6
+ wmax = 1.01E-3 version = 4.5
+ rdswmin = 0 rdwmin = 0 rswmin = 0
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 1E-6
+ wmax = 7E-6 version = 4.5
.model nshort_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2.02E-5 wmin = 5.5E-7
+ wmax = 1E-6 version = 4.5
.model nshort_model.4 nmos
+ level = 54 lmin = 1.5E-7 lmax = 8E-6 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.ends sky130_fd_pr__nfet_01v8

* pfet_01v8_hvt of the continuous case set, bins listed from the least W up.
* Short devices stop at W = 7 um, so no bin holds W = 10 um at L = 0.15 um.

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nf = {nf}

.model phighvt_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 7E-6 version = 4.5
.model phighvt_model.2 pmos
+ level = 54 lmin = 1.8E-7 lmax = 2.02E-5 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.model phighvt_model.3 pmos
+ level = 54 lmin = 1.8E-7 lmax = 2.02E-5 wmin = 1E-6
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__pfet_01v8_hvt
