export DESIGN_NAME = trecs_chain64
NETLISTS = blocks/density/trecs_chain64/trecs_chain64.v

include $(dir $(DESIGN_CONFIG))../../flow.mk

# floorplan
export CORE_UTILIZATION = 63
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2.72 2.72 2.76 2.76
export PLACE_DENSITY = 0.70

