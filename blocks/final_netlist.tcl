# 6_final.v leaves out the physical-only cells, and this netlist keeps the taps and fill.
write_verilog $::env(RESULTS_DIR)/$::env(DESIGN_NAME).v
