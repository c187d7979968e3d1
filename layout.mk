# Drawn core: GDS and its picture
PYTHON_EXE ?= python3

.PHONY: gds layout-png

gds: build/gds/pnp_array.gds

build/gds/pnp_array.gds: scripts/draw_core.py
	$(PYTHON_EXE) scripts/draw_core.py

layout-png: doc/core_layout.png

doc/core_layout.png: build/gds/pnp_array.gds
	$(PYTHON_EXE) scripts/draw_core.py --png $@
