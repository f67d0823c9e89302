chain_empty: no cell
Vpwr vpwr 0 1.8
.end
