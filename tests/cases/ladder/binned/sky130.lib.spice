* Binned case set, laid out as libs.tech/ngspice: the tt section includes a
* corner file, which includes the scale and one file per model.

* The ss section names a file that is not there, so reading it would fail.
.lib ss
.include "corners/ss.spice"
.endl ss

.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
.endl tt
