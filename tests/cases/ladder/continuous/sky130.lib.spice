* Continuous case set, laid out as libs.tech/combined: the tt section sets
* its parameters and includes the model files.

.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.endl ss
