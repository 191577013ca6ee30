# ============================================================================
# Makefile : builds docslice's generated cells and logic
# ============================================================================
PYTHON ?= python3

.PHONY: all cells logic test trim reset-test clean

all: cells logic build/logic/reset_tb.vvp

# ---------------------------------------------------------------- cells
cells: cells/dac.spice

cells/dac.spice: cells/dac_gen.py
	$(PYTHON) cells/dac_gen.py

# ---------------------------------------------------------------- logic
include logic.mk

# ---------------------------------------------------------------- reset test
# Icarus: outputs of docslice_ctrl after reset with unknown inputs
build/logic/reset_tb.vvp: rtl/docslice_ctrl.sv tb/reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -s reset_tb -o $@ $^

reset-test: build/logic/reset_tb.vvp
	vvp -n build/logic/reset_tb.vvp

# ---------------------------------------------------------------- main job
# mismatch samples at the typical corner, trimmed at 27 C by the search's rule
trim: all
	signoff sim signoff/docslice.toml drift --corner tt
	@grep -h '^trim:' build/signoff/docslice.sim.drift/spec/drift/*/run.log

# ---------------------------------------------------------------- tests
test: logic
	$(PYTHON) tests/run_tests.py

clean:
	rm -rf build
