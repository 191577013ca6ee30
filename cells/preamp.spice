* ============================================================================
* preamp.spice : NMOS input pair with level-shifted PMOS mirror loads
* ============================================================================
* The loads M3/M5 are diodes whose connection runs through NMOS source
* followers, so D sits a follower Vgs above P: D = vdd - Vsg3 + Vgs_f. A plain
* PMOS diode would leave D at 0.36 V at ss -40 C 1.62 V, below the pair's
* need. The pair and the tail sink carry I0 = 24 uA plus the replica's 2 uA;
* the shunt cell returns its own current to S through its feedback sink.
*
* Node voltages (op of the whole comparator at its trip, code +0):
*   node      ss -40 C 1.62 V       ff 125 C 1.62 V
*             CM 0.9    CM 1.1      CM 0.9    CM 1.1
*   S         0.32      0.51        0.45      0.65
*   P1,P2     0.38      0.38        0.70      0.70
*   D1,D2     1.09      1.09        1.30      1.30
*   Vsd M3    0.53      0.53        0.32      0.32
*   Vds pair  0.78      0.58        0.85      0.65
* The tail sink keeps Vds >= 0.31 V against a Vdsat of 0.09 V (ss) and
* 0.14 V (ff). M3/M5 keep 0.32 V at ff 125 C 1.62 V, 0.13 V above their
* Vdsat and above the plan's 0.3 V.
*
* The loads' loop (D, M3, follower, P) is damped by capacitance on D and a
* light P: about 4 % overshoot at ss on the core bench, without the D-to-P
* bypass of the first layout that rang at 49 % (design notes 2.4, 2.5).
* ============================================================================
.subckt preamp vdd vss inp inn nb D1 D2 P1 P2 S

* ---------------------------------------------------------------- input pair
* lvt 2 x 8/1 a side: 12 uA each in moderate inversion, gm ~0.22 mS;
* sigma(dVth) ~1.9 mV for the pair. Two fingers a side for a common-centroid array.
* The p-well is isolated and tied to S (no body effect at CM 1.1 V).
xm1a  D1  inp S   S   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b  D1  inp S   S   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2a  D2  inn S   S   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b  D2  inn S   S   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- tail
* 26 uA (I0 24 + replica 2). L=8: with 78/4 the pair current rose 5 % as S
* moved 0.2 V over the common-mode range, and the CM shift at ss was 1.59 mV.
* The stiffer tail also takes away the pair-current change that leaned against
* the trim step's tempco (design notes). W=134, not 2 x 78: at L=8 the sink
* gives 17 % more current than the L=4 reference's ratio
xmt   S   nb  vss vss sky130_fd_pr__nfet_01v8 w=134 l=8 ad=38.86 as=38.86 pd=268.58 ps=268.58

* ---------------------------------------------------------------- loads
* 5.6/0.35 at 16 uA: the W/L and Vsg of an 8/0.5, on half the gate area,
* so P carries half the gate load (the loop's second pole, design notes 2.5)
xm3   D1  P1  vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xm5   D2  P2  vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78

* ---------------------------------------------------------------- level shift
* followers 8/0.5 at 10 to 12 uA, each in its own isolated p-well on its
* source: in the substrate their body effect lifted D and left M3/M5 in
* triode at 125 C. The loads' margin is about |Vt3| - Vgs_f: at 4/0.5 it was
* 0.07 V at 125 C with the 16/1 sinks, at 8/0.5 it is 0.12 V or more
xmf1  vdd D1  P1  P1  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf2  vdd D2  P2  P2  sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* follower sinks 16/1, 10 to 12 uA over the corners: half the drain
* capacitance on P of the 30/4 that the L=4 rule gives (design notes 2.5)
xms1  P1  nb  vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xms2  P2  nb  vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* damping: MOS capacitors (~0.13 pF) from each D to vss set the loop's
* crossover gm3 / C_D below the follower's pole, for about 5 % overshoot
* (core bench); 5/4 gave 3 % and 0.8 ns more delay, 3/4 gave 10 %
xcb1  vss D1  vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2  vss D2  vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends preamp
