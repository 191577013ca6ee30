# ============================================================================
# logic.mk : trim logic builds for Icarus and the d_cosim smoke test
# ============================================================================
IVERILOG ?= iverilog
NGSPICE  ?= ngspice
LOGIC    := build/logic

.PHONY: logic smoke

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
