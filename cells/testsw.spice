* ============================================================================
* testsw.spice : bootstrapped test switches from inp, inn to vcm
* ============================================================================
* Plain transmission gates are open near 1 V at ss -40 C 1.62 V, so each
* input is shorted to vcm by an NMOS switch whose gate gs is pumped to
* vcm + vdd. A cross-coupled doubler on vcm, clocked by the tester clock while
* test = 1, keeps gs there; with test = 0 the clocks stop and gs is pulled
* back to vcm, so the switches sit at Vgs = 0. Every oxide sees at most vdd:
* the switch, doubler NMOS and pull-down p-wells sit on vcm, the PMOS
* transfer wells on gs, and the pull-down is cascoded by a device at vdd.
* drvoff (= test, buffered) tells the tester to release its input drivers
* while the inputs are shorted.
*
* Node voltages: at the trip with test = 0 (op of the whole comparator, code
* +0) gs, ta and tb sit at vcm. With test = 1 and the 10 MHz clock running
* (transient of the whole comparator, code +0, inputs on 1 MOhm; low/high of
* each top plate and mean of gs from 2 to 2.5 us):
*   node      ss -40 C 1.62 V       ff 125 C 1.62 V
*             CM 0.9    CM 1.1      CM 0.9    CM 1.1
*   ta        0.83/2.49 1.03/2.65   0.72/2.48 0.97/2.68
*   tb        0.84/2.44 1.09/2.62   0.81/2.45 1.01/2.66
*   gs        2.39      2.57        2.34      2.55
*   Vgs sw    1.49      1.47        1.44      1.45
* gs - vcm dips to 1.25 V (ss) and 1.08 V (ff) at the clock edges. R_on of
* one switch 0.37 kOhm (ss) and 0.51 kOhm (ff) (limit 5 kOhm).
* ============================================================================
.subckt testsw vdd vss inp inn vcm test clk drvoff

* ---------------------------------------------------------------- switches
* 2/0.15, p-well on vcm: no body effect, ~0.3 kOhm at Vgs = 1.5 V
xswp  inp gs  vcm vcm sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn  inn gs  vcm vcm sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- clock gating
* nand(clk, test) -> phb, then ph = not phb: both pump phases low while test = 0.
* Near-minimum gates: they drive only the 0.13 pF pump capacitors, 2 ns edges
xg1   phb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2   phb test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3   phb clk x1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4   x1  test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg5   ph  phb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg6   ph  phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the other phase: nor(clk, testb) = not clk while test = 1
xg7   testb test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg8   testb test vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg9   x2  clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg10  qh  testb x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg11  qh  clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg12  qh  testb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- doubler
* pump capacitors: nfet 4/4 (~0.13 pF), gate on the top plate, p-well and
* diffusion on the phase; the oxide holds vcm in both phases
xca   ph  ta  ph  ph  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb   qh  tb  qh  qh  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled chargers from vcm, p-wells on vcm; 1/0.15 recharges a
* top plate in well under the 50 ns half period
xna   ta  tb  vcm vcm sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb   tb  ta  vcm vcm sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* transfer PMOS: the high top plate drives gs, n-wells on gs; 1/0.15 is
* enough, gs carries only the switch gates (~5 fF) and leakage
xpa   gs  tb  ta  gs  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb   gs  ta  tb  gs  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- release
* test = 0: gs to vcm through a cascode at vdd, which keeps every gate-drain
* oxide within vdd while gs is pumped; 1/0.15 discharges gs in a few ns
xpd1  gs  vdd x3  vcm sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2  x3  testb vcm vcm sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- driver release
* two small inverters: drvoff drives only the tester's release input
xd1   drvb test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2   drvb test vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3   drvoff drvb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4   drvoff drvb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire estimates
cw1   gs  vss 3f
cw2   ta  vss 2f
cw3   tb  vss 2f
* inputs: pins to the switches and the pair, ~50 um of metal each
cw4   inp vss 5f
cw5   inn vss 5f
.ends testsw
