# ============================================================================
# Makefile : builds docslice's generated cells and logic
# ============================================================================
PYTHON ?= python3

.PHONY: all cells logic model model-params linearity test trim reset-test crossings step-plot clean

# the logic's OpenROAD flow is built by its own bench (make flow-bench), so
# that it runs beside the other benches
all: cells logic build/logic/reset_tb.vvp model layout

# ---------------------------------------------------------------- cells
cells: cells/dac.spice

cells/dac.spice: cells/dac_gen.py
	$(PYTHON) cells/dac_gen.py

# ---------------------------------------------------------------- logic
include logic.mk

# ---------------------------------------------------------------- layout
include layout/layout.mk

# ---------------------------------------------------------------- logic flow
include flow/flow.mk

# ---------------------------------------------------------------- model
# The model and its check top compile here; the model bench (benches/model.py)
# runs them at each corner. model-params rewrites the committed tables
# model/params/CORNER.txt from the bench's nominal fit (no mismatch sample):
# the bench itself fails when its refit moves a committed table beyond
# model/fit.py's tolerance, or when a table is missing.
MODEL_CORNERS := tt ss ff

model: build/model/model_check.vvp

build/model/model_check.vvp: model/docslice_model.sv tb/model_check.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -s model_check -o $@ $^

model-params: all
	signoff sim signoff/docslice.toml model --corner tt,ss,ff --samples 0 -j 3 \
	  --out build/signoff/model-params > build/model/model-params.log 2>&1 || true
	for c in $(MODEL_CORNERS); do \
	  cp build/signoff/model-params/spec/model/$$c/params_$$c.txt model/params/$$c.txt || exit 1; \
	done

# full linearity: every level from -40 to 125 C at each corner, from the model
linearity: model
	mkdir -p build/linearity
	for c in $(MODEL_CORNERS); do \
	  iverilog -g2012 -Wall -s linearity -Plinearity.PARAMS='"model/params/'$$c'.txt"' \
	    -o build/linearity/$$c.vvp model/docslice_model.sv tb/linearity.sv || exit 1; \
	  vvp -n build/linearity/$$c.vvp > build/linearity/$$c.txt || exit 1; \
	done
	$(PYTHON) model/linearity.py build/linearity $(MODEL_CORNERS) | tee build/linearity/summary.txt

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
CROSS_CORNERS := ss,ff_hot_low,ff,ss_res_low,ff_res_high,ss_hot_res_high,ss_hot_res_low

crossings: all
	mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$b --corner $(CROSS_CORNERS) -j 6 \
	    --out build/crossings/$$b > build/crossings/$$b.log 2>&1 || echo "$$b: sim failed"; \
	done
	grep -h "^row \|: sim failed\|not measured" build/crossings/*.log > build/crossings/summary.txt || true
	cat build/crossings/summary.txt

# ---------------------------------------------------------------- step plot
# the datasheet's D1 step (doc/plot_step.png) from the core bench's waveform
# at ss, level 64, of the last `signoff run signoff/docslice_core.toml`
step-plot:
	$(PYTHON) doc/step_plot.py build/signoff/docslice_core/spec/core/ss/core_64 doc/plot_step.png "ss, level 64, extracted core"

# ---------------------------------------------------------------- tests
test: logic
	$(PYTHON) tests/run_tests.py

clean:
	rm -rf build
