ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM = sky130hd
export SYNTH_NETLIST_FILES = $(addprefix $(ROOT)/,$(NETLISTS))
export SDC_FILE = $(ROOT)/blocks/constraint.sdc
export POST_FINAL_REPORT_TCL = $(ROOT)/blocks/final_netlist.tcl
export OR_SEED = 1

# library views
export ADDITIONAL_LIBS = $(ROOT)/lib/trecs__tt_025C_1v80.lib
export ADDITIONAL_LEFS = $(ROOT)/build/lef/trecs.lef
export ADDITIONAL_GDS = $(wildcard $(ROOT)/build/gds/trecs_*.gds)

# supplies and taps
export PDN_TCL = $(ROOT)/blocks/pdn.tcl
export TAPCELL_TCL = $(ROOT)/blocks/tapcell.tcl
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0

# netlist kept as written
export POST_SYNTH_TCL = $(ROOT)/blocks/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
