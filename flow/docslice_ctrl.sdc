# ============================================================================
# docslice_ctrl.sdc : tester clock, port windows and timing derate
# ============================================================================
current_design docslice_ctrl

# ---------------------------------------------------------------- tester clock
# 20 MHz at most; the uncertainty covers the tester's clock jitter
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- drivers and loads
# Inputs come through a pad or the comparator's output buffer, about a buf_2.
# Each code line drives 64 DAC switch gates of about 2 fF plus the string's
# wiring; sdo and done drive a pad's input, taken as the same 0.2 pF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.2 [all_outputs]

# ---------------------------------------------------------------- derate
# 5 % on every cell and net, data and clock paths, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- clock tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- port windows
# The tester drives its inputs from the clock edge it sends to 10 ns after it
# (drive edge, channel skew and cable), and strobes the outputs 10 ns before
# the next edge. That is 20 % of the period on each side and leaves 30 ns to
# the logic. The earliest drive is at the edge itself (input -min 0) and the
# strobe needs nothing held after the edge (output -min 0). comp changes a
# settling time after code and meets a two-register synchroniser; here the
# tester drives it in the same window as its other inputs. Budgets count from
# the mean clock arrival at the registers once the tree is built (signoff's
# at_mean_arrival; before the tree it gives -clock clk alone).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [get_ports {rst_n test start sdi comp}]
set outputs [all_outputs]
set_input_delay  {*}$outside -max 10.0 $inputs
set_input_delay  {*}$outside -min 0.0  $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs
