# ============================================================================
# Makefile : builds docslice's generated cells and logic
# ============================================================================
PYTHON ?= python3

.PHONY: all cells logic test trim reset-test crossings clean

all: cells logic build/logic/reset_tb.vvp layout

# ---------------------------------------------------------------- cells
cells: cells/dac.spice

cells/dac.spice: cells/dac_gen.py
	$(PYTHON) cells/dac_gen.py

# ---------------------------------------------------------------- logic
include logic.mk

# ---------------------------------------------------------------- layout
include layout/layout.mk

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

# ---------------------------------------------------------------- corner crossings
# Each block's shortest bench at the crossings that the specification's ranges
# allow (benches/crossings.toml), outside CI; one line a row in summary.txt
CROSS_BENCHES := testsw sat fbratio core tailfb stage2 dacsettle lsb cm delay
CROSS_CORNERS := ss,ff_hot_low,ff,ss_res_low,ff_res_high

crossings: all
	mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$b --corner $(CROSS_CORNERS) -j 6 \
	    --out build/crossings/$$b > build/crossings/$$b.log 2>&1 || echo "$$b: sim failed"; \
	done
	grep -h "^row \|: sim failed\|not measured" build/crossings/*.log > build/crossings/summary.txt || true
	cat build/crossings/summary.txt

# ---------------------------------------------------------------- tests
test: logic
	$(PYTHON) tests/run_tests.py

clean:
	rm -rf build
