# ============================================================================
# padding.tcl : conb_1 padding before each legalisation
# ============================================================================
# conb_1 beside some cells breaks npc.2 in the GDS; one site each side
# clears it. The flow's global padding does not replace a master's own.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
