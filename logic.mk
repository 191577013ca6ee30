# ============================================================================
# logic.mk : trim logic builds for Icarus and the d_cosim smoke test
# ============================================================================
IVERILOG ?= iverilog
NGSPICE  ?= ngspice
VVP      ?= vvp
LOGIC    := build/logic

.PHONY: logic smoke logic-bench

logic: $(LOGIC)/docslice_ctrl_cosim.vvp $(LOGIC)/function_cosim.vvp

$(LOGIC):
	mkdir -p $@

# ---------------------------------------------------------------- d_cosim tops
# Each .vvp holds one top module: the Icarus shim maps the first top's ports.
$(LOGIC)/docslice_ctrl_cosim.vvp: rtl/docslice_ctrl.sv rtl/docslice_ctrl_cosim.sv | $(LOGIC)
	$(IVERILOG) -g2012 -Wall -s docslice_ctrl_cosim -o $@ $^

$(LOGIC)/function_cosim.vvp: rtl/docslice_ctrl.sv tb/function_tester.sv tb/function_cosim.sv | $(LOGIC)
	$(IVERILOG) -g2012 -Wall -s function_cosim -o $@ $^

# ---------------------------------------------------------------- smoke test
# SAR search in d_cosim against an ideal comparator; ngspice exits 0 even when
# the deck fails, so the pass line is what counts.
smoke: $(LOGIC)/docslice_ctrl_cosim.vvp
	$(NGSPICE) -b tb/sar_smoke.sp > $(LOGIC)/sar_smoke.log 2>&1 || true
	@grep -q '^smoke: PASS' $(LOGIC)/sar_smoke.log || { tail -20 $(LOGIC)/sar_smoke.log; echo 'smoke: no pass line'; exit 1; }
	@echo 'smoke: PASS'

# ---------------------------------------------------------------- logic bench
# The reset test and the tester-mode bench around the model at the committed
# tables (LOGIC_PARAMS/tt, ss, ff.txt), compiled afresh on each run. Prints
# unknown_outputs = N and failures = N; a missing table, a failed compile or
# run, or a missing figure line fails.
LOGIC_PARAMS ?= model/params
BENCH        := $(LOGIC)/bench

logic-bench: | $(LOGIC)
	@mkdir -p $(BENCH)
	@for corner in tt ss ff; do \
	  test -f $(LOGIC_PARAMS)/$$corner.txt || { echo "logic-bench: $(LOGIC_PARAMS)/$$corner.txt is missing"; exit 1; }; \
	done
	@$(IVERILOG) -g2012 -Wall -s reset_tb -o $(BENCH)/reset_tb.vvp rtl/docslice_ctrl.sv tb/reset_tb.sv
	@$(IVERILOG) -g2012 -Wall -s logic_bench -P logic_bench.PARAMS_DIR=\"$(LOGIC_PARAMS)\" \
	  -o $(BENCH)/logic_bench.vvp rtl/docslice_ctrl.sv model/docslice_model.sv \
	  tb/logic_tester.sv tb/logic_bench.sv
	@$(VVP) -n $(BENCH)/reset_tb.vvp > $(BENCH)/reset_tb.log 2>&1 \
	  || { cat $(BENCH)/reset_tb.log; echo "logic-bench: the reset test failed to run"; exit 1; }
	@$(VVP) -n $(BENCH)/logic_bench.vvp > $(BENCH)/logic_bench.log 2>&1 \
	  || { cat $(BENCH)/logic_bench.log; echo "logic-bench: the bench failed to run"; exit 1; }
	@grep -v 'finish called' $(BENCH)/reset_tb.log $(BENCH)/logic_bench.log --no-filename
	@test "$$(grep -c '^unknown_outputs = [0-9][0-9]*$$' $(BENCH)/reset_tb.log)" = 1 \
	  || { echo "logic-bench: no single unknown_outputs line"; exit 1; }
	@test "$$(grep -c '^failures = [0-9][0-9]*$$' $(BENCH)/logic_bench.log)" = 1 \
	  || { echo "logic-bench: no single failures line"; exit 1; }
