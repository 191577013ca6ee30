* ============================================================================
* shunt.spice : shunt trim pair with tail-current feedback
* ============================================================================
* Ms1/Ms2 pull trim current from the preamp drains into S. Their gates are
* referred to S by the replica in the dac, so they stay well above threshold
* and their currents do not move with the common mode. The sense copies
* (one unit a side against four) feed a level-shifted PMOS diode at F, which
* sits 0.07-0.10 V below the drains, so the copies see nearly the shunts' Vds
* (0.3 % on the sensed current at L=4). Its current
* is mirrored 1:5 into the feedback sink on fbn (tied to S at the top), which
* returns shunt plus sense current to the tail: the pair keeps I0 at every code.
*
* Node voltages (op of the whole comparator at its trip, code +0):
*   node      ss -40 C 1.62 V       ff 125 C 1.62 V
*             CM 0.9    CM 1.1      CM 0.9    CM 1.1
*   S         0.32      0.51        0.45      0.65
*   G1,G2     1.12      1.32        1.12      1.32
*   F         1.05      1.05        1.19      1.20
*   PF        0.33      0.33        0.61      0.61
*   N         0.70      0.70        0.56      0.56
* ============================================================================
.subckt shunt vdd vss D1 D2 S G1 G2 nb fbn

* ---------------------------------------------------------------- shunts
* four 1/4 units a side: ~4 uA a side at the code centre, Vov ~0.18 V;
* p-well tied to S. L=4: at L=2 their length modulation, with D fixed and
* S rising 0.2 V over the common-mode range, took 4 % off the trim gain
xms1a D1  G1  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1b D1  G1  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1c D1  G1  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1d D1  G1  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2a D2  G2  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2b D2  G2  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2c D2  G2  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2d D2  G2  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- sense copies
* one unit a side: Isense = (Ish1 + Ish2) / 4
xmc1  F   G1  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2  F   G2  S   S   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- sense diode
* 1/8 of a preamp load at 1/8 of its current: F tracks D1, D2
xmpf  F   PF  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5 follower: a 1/0.5 one set F 0.1-0.2 V above D, leaving xmpf near
* triode and the fed-back current 1.6x too large at 125 C (design notes)
xmff  vdd F   PF  PF  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA follower sink
xmfs  PF  nb  vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* F damping ~68 fF to vss, as at D1 and D2; as an F-to-PF bypass it left
* 33 % overshoot
xcbf  vss F   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- feedback mirror
* PMOS copy 1:1 into an NMOS diode, then five equal sinks on fbn: 5 x Isense
* = shunt current plus sense current. L=4 sinks keep fbn's CLM off the pair.
xmpo  N   PF  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd  N   N   vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb1 fbn N   vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb2 fbn N   vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb3 fbn N   vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb4 fbn N   vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb5 fbn N   vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends shunt
