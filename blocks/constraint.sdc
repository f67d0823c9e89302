# The clock is virtual and 100 ns long, so that no path needs repair and the flow keeps the netlist.
create_clock -name virtual_clock -period 100
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
