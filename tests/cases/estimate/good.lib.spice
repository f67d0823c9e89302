* one nfet card of the continuous set, cut down to what the estimate reads
.lib tt
.param corner_factor=1
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}
.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.include good_nfet.spice
.endl tt
