# ============================================================================
# Makefile : builds docslice's generated cells and logic
# ============================================================================
PYTHON ?= python3

.PHONY: all cells logic test trim clean

all: cells logic

# ---------------------------------------------------------------- cells
cells: cells/dac.spice

cells/dac.spice: cells/dac_gen.py
	$(PYTHON) cells/dac_gen.py

# ---------------------------------------------------------------- logic
include logic.mk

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
