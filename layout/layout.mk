# ============================================================================
# layout.mk : draws the core's cells into build/layout
# ============================================================================
# Included by the top Makefile. layout: preamp.mag, shunt.mag (with their
# generated devices) and a GDS of each; layout-png: doc/core_layout.png.
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/core.done

build/layout/core.done: layout/core.tcl cells/preamp.spice cells/shunt.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl
	touch $@

layout-png: layout
	$(PYTHON_EXE) layout/core_png.py doc/core_layout.png
