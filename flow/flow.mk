# ============================================================================
# flow.mk : docslice_ctrl through the stock OpenROAD flow
# ============================================================================
# make flow        synthesis to routed GDS and the flow's DRC, in build/flow
# make flow-bench  the flow when its inputs changed, then its three figures
# Run from the project's root; the flow itself is $(FLOW_HOME) (ORFS).
DOCSLICE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PYTHON        ?= python3
ORFS_WORK     := $(DOCSLICE_ROOT)/build/flow
ORFS_CONFIG   := $(DOCSLICE_ROOT)/flow/config.mk
ORFS_INPUTS   := $(DOCSLICE_ROOT)/rtl/docslice_ctrl.sv $(ORFS_CONFIG) \
                 $(DOCSLICE_ROOT)/flow/flow.mk $(DOCSLICE_ROOT)/flow/docslice_ctrl.sdc \
                 $(wildcard $(DOCSLICE_ROOT)/flow/*.tcl)
ORFS_DONE     := $(ORFS_WORK)/flow.done
ORFS_DRC_DECK := $(ORFS_WORK)/sky130hd.lydrc

.PHONY: flow flow-bench

flow: $(ORFS_DONE)

flow-bench: $(ORFS_DONE)
	@$(PYTHON) $(DOCSLICE_ROOT)/flow/flow_report.py $(ORFS_WORK)

# ---------------------------------------------------------------- whole flow
# A fresh run each time: ORFS does not follow a changed config.mk or SDC.
# The platform's DRC deck asks for 4 threads; its copy runs on one.
$(ORFS_DONE): $(ORFS_INPUTS)
	@test -n "$(FLOW_HOME)" -a -d "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set to the ORFS flow folder"; exit 1; }
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "flow: PDK_ROOT holds no sky130A"; exit 1; }
	@rm -rf $(ORFS_WORK)/logs $(ORFS_WORK)/objects $(ORFS_WORK)/reports $(ORFS_WORK)/results $@
	@mkdir -p $(ORFS_WORK)
	@sed 's/^threads(4)$$/threads(1)/' $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc > $(ORFS_DRC_DECK)
	@grep -q '^threads(1)$$' $(ORFS_DRC_DECK) || { echo "flow: the platform's DRC deck sets no threads(4) to replace"; exit 1; }
	@start=$$(date +%s); \
	env -u MAKEFLAGS -u MFLAGS $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(ORFS_CONFIG) \
	  WORK_HOME=$(ORFS_WORK) DOCSLICE_ROOT=$(DOCSLICE_ROOT) NUM_CORES=2 \
	  KLAYOUT_DRC_FILE=$(ORFS_DRC_DECK) finish drc > $(ORFS_WORK)/flow.log 2>&1 \
	|| { echo "flow: ORFS failed ($$(grep -m1 -E 'ERROR|Error' $(ORFS_WORK)/flow.log)), see build/flow/flow.log"; exit 1; }; \
	echo "flow seconds = $$(( $$(date +%s) - start ))" > $(ORFS_WORK)/elapsed.txt
	@touch $@
