export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(ROOT)/blocks/pins.tcl

# The margins are whole rows and sites, so that the core keeps its place on the site grid.
export CORE_MARGIN = 2.72 2.72 2.76 2.76
