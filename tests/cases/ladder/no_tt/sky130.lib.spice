* The library holds an ss section and no tt.

.lib ss
.option scale=1.0u
.endl ss
