* ============================================================================
* docslice.spice : top of the trimmed continuous-time comparator
* ============================================================================
* Instantiates the seven leaf blocks with the ports of the plan (docslice
* architecture, "Top-level ports"), and drvoff, which is test buffered: the
* tester releases its input drivers while it is high. The shunt cell's
* feedback sink fbn is tied to the tail node S here: the summed shunt and
* sense current is returned to the tail, so the pair keeps I0 at every code.
* The tail-feedback bench builds this same netlist from the leaves with a
* loop probe between fbn and S.
* ============================================================================
.subckt docslice vdd vss inp inn vcm ibias test clk code6 code5 code4 code3 code2 code1 code0 out drvoff
xbias  vdd vss ibias nb                                      bias
xtsw   vdd vss inp inn vcm test clk drvoff                      testsw
xpre   vdd vss inp inn nb D1 D2 P1 P2 S                         preamp
xsh    vdd vss D1 D2 S G1 G2 nb S                               shunt
xdac   vdd vss S nb code6 code5 code4 code3 code2 code1 code0 G1 G2 dac
xs2    vdd vss P1 P2 nb o1                                      stage2
xob    vdd vss o1 out                                           outbuf
.ends docslice
