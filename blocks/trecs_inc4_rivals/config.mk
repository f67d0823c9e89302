export DESIGN_NAME = trecs_inc4_rivals
NETLISTS = blocks/trecs_inc4_rivals/trecs_inc4_rivals.v blocks/trecs_inc4_mirror/trecs_inc4_mirror.v

include $(dir $(DESIGN_CONFIG))../flow.mk
include $(dir $(DESIGN_CONFIG))../floorplan.mk
