# Drawn core: GDS and its picture
PYTHON_EXE ?= python3
CORE_CELLS := pnp_array sum_net trim_ladder_a2 trim_ladder_a3
CORE_GDS := $(CORE_CELLS:%=build/gds/%.gds)

.PHONY: gds layout-png

gds: $(CORE_GDS)

# One run of the script draws every cell of the core
$(CORE_GDS) &: scripts/draw_core.py ip/sum_net.spice ip/trim_ladder_a2.spice ip/trim_ladder_a3.spice
	$(PYTHON_EXE) scripts/draw_core.py

layout-png: doc/core_layout.png

doc/core_layout.png: $(CORE_GDS)
	$(PYTHON_EXE) scripts/draw_core.py --png $@
