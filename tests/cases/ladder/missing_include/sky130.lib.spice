* The tt section includes a file that is not there.

.lib tt
.option scale=1.0u
.include "corners/tt.spice"
.endl tt
