* dc_fixture.inc : docslice with its sources, for the DC benches
* The sources of benches/sources.inc, the top cell, and out loaded by a
* flip-flop's D input. The deck sets .param cm and alters vinp, vinn
* (inputs), vcmx (common mode), vlvl (the code's level index) and vkserv
* (the offset servo).
.include $ROOT/cells/docslice.spice
.include $ROOT/benches/sources.inc
xdut vdd 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice
xff  clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
eobs obs 0 xdut.xob.ob 0 1
