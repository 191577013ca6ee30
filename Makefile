# ============================================================================
# Makefile : builds docslice's generated cells and logic
# ============================================================================
PYTHON ?= python3

.PHONY: all cells logic test clean

all: cells logic

# ---------------------------------------------------------------- cells
cells: cells/dac.spice

cells/dac.spice: cells/dac_gen.py
	$(PYTHON) cells/dac_gen.py

# ---------------------------------------------------------------- logic
include logic.mk

# ---------------------------------------------------------------- tests
test: logic
	$(PYTHON) tests/run_tests.py

clean:
	rm -rf build
