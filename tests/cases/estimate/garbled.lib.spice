* an nfet card with a garbled junction capacitance
.lib tt
.param sw_func_nsd_pw_cj = 1
.param sw_nsd_pw_cj = 0.00135
.param sw_func_tox_lv_ratio = 1
.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
.model nshort_model.48 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
+ capmod = 2 tempmod = 0 permod = 1
+ epsrox = 3.9 toxe = 4.148E-9
* the overlaps scale with the oxide of the corner
+ xl = 0 xw = 0 tnom = 30
+ cgso = {2.449068E-10/sw_func_tox_lv_ratio} cgdo = {2.449068E-10/sw_func_tox_lv_ratio}
+ cf = 1.4067E-12 dlc = 9.87908E-9 dwc = 0
+ cjs = {0.00135*} mjs = 0.44 mjsws = 9E-4
+ cjsws = {3.67354204E-11*sw_func_nsd_pw_cj} cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}
+ mjswgs = 0.8 pbs = 0.729 pbsws = 0.2 pbswgs = 0.95578
+ tpb = 1.2287E-3 tpbsw = 0 tpbswg = 0
+ tcj = 7.92E-4 tcjsw = 1E-5 tcjswg = 0
.ends sky130_fd_pr__nfet_01v8
.endl tt
