* tt corner of the binned case set
.include "../all.spice"
.include "../models/nfet_01v8.spice"
.include "../models/pfet_01v8_hvt.spice"
