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
test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

clean:
	rm -rf build
