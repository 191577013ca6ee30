# ============================================================================
# config.mk : ORFS design settings for docslice_ctrl on sky130hd
# ============================================================================
# DOCSLICE_ROOT (the project's root) comes from flow/flow.mk.
export DOCSLICE_FLOW  = $(DOCSLICE_ROOT)/flow

# ---------------------------------------------------------------- design
export DESIGN_NAME        = docslice_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(DOCSLICE_ROOT)/rtl/docslice_ctrl.sv
# the default reader refuses the automatic function's return of a concatenation
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DOCSLICE_FLOW)/docslice_ctrl.sdc
# SDC_FILE is unset after synthesis; the tree's hook reads this one
export DOCSLICE_SDC       = $(SDC_FILE)

# ---------------------------------------------------------------- corners
# slow: ss, -40 C, 1.60 V; fast: ff, -40 C, 1.95 V (the kit's nearest to
# the comparator's corners; synthesis maps on the platform's typical view)
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------- timing repair
# hold repaired to 0.1 ns over zero, clear of sign-off's spread from the flow
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DOCSLICE_FLOW)/post_cts.tcl

# ---------------------------------------------------------------- conb_1 padding
export PRE_DETAIL_PLACE_TCL             = $(DOCSLICE_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(DOCSLICE_FLOW)/padding.tcl
export PRE_CTS_TCL                      = $(DOCSLICE_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(DOCSLICE_FLOW)/padding.tcl

# ---------------------------------------------------------------- final report
# worst setup and hold slack at each corner (reports/.../6_corners.rpt)
export POST_FINAL_REPORT_TCL            = $(DOCSLICE_FLOW)/corners.tcl
