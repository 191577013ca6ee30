* ============================================================================
* stage2.spice : cascoded PMOS common-source second stage
* ============================================================================
* M4 copies the load M3 (gate P1) into the NMOS mirror M7/M8; M6 copies M5
* (gate P2) onto o1 against M8. Both sides are cascoded, so M4/M6 and M7/M8
* see the same drain voltages at the trip whatever o1 does, and the gain
* from P1-P2 to o1 is gm6 x (ro6 gm6c ro6c || ro8 gm8c ro8c), above 400.
* Each branch carries twice the load current (2 x 16 uA).
*
* Node voltages (op of the whole comparator at its trip, code +0; the
* stage is the same at either common mode, P1 and P2 follow the loads):
*   node      ss -40 C 1.62 V   ff 125 C 1.62 V
*   P1,P2     0.36              0.66
*   pc        0.20              0.42
*   a4,a6     1.35, 1.34        1.21
*   g7c       0.80              0.71
*   nc        1.16              1.17
*   a7,a8     0.29              0.39
*   o1        0.69              0.75
* With the inputs 10 mV apart o1 sits at 0.29 V and 1.41 V (ss), 0.42 V and
* 1.30 V (ff), held off the rails by the clamps xmcl and xmch.
* ============================================================================
.subckt stage2 vdd vss P1 P2 nb o1

* ---------------------------------------------------------------- PMOS copies
* 2 x the load M3/M5 (5.6/0.35): 32 uA a side; split in two for the layout
xm4a  a4  P1  vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xm4b  a4  P1  vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xm6a  a6  P2  vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
xm6b  a6  P2  vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78

* ---------------------------------------------------------------- PMOS cascodes
* 16/0.25, n-well on the source: no body effect, so M4/M6 keep >= 0.27 V of Vsd
xmc4  g7c pc  a4  a4  sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc6  o1  pc  a6  a6  sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- NMOS wide-swing mirror
* M7/M8 8/1 at 32 uA: small gate area keeps the g7c pole high (delay);
* cascodes 6/0.5 give the gain and keep the o1 drain capacitance small
xm7   a7  g7c vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8   a8  g7c vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc7  g7c nc  a7  vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc8  o1  nc  a8  vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------- cascode bias
* pc: PMOS diode at 5 uA and ~11x the cascodes' current density, so
* vdd - pc exceeds the cascode's Vsg by 0.27-0.41 V, ~2 Vdsat of M6
xmpb  pc  pc  vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmpn  pc  nb  vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* nc: NMOS diode at 5 uA, ~12x the cascodes' density, so a7, a8 sit 0.29-0.39 V
* up. At L=2 they sat at 0.18 V at ff 125 C, M8 went into triode and the
* gain fell to 310. 0.55/4 rather than 0.42/4 puts nc 40 mV lower, which
* shares the margin between M7/M8 (least at -40 C) and their cascodes (125 C)
xmnb  nc  nc  vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=4 ad=0.16 as=0.16 pd=2.2 ps=2.2
* nc feed: a 5 uA copy of its own low-density PMOS diode pdn. A copy of the
* pc diode (0.5/1) left only vdd - nc to a device with ~0.4 V of Vdsat, and
* it fell into triode at ss 125 C
xmpd  pdn pdn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe  pdn nb   vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnp  nc  pdn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- o1 clamps
* xmcl sources current into o1 once it falls to about nc - Vt, where xmc8
* would leave saturation, and xmch sinks it once o1 rises to about
* pc + |Vt|, where xmc6 would: o1 then recovers from shallow rails with the
* cascodes and mirrors saturated (their triode channel charge cost 5 ns at
* ss 125 C, design notes 2.4). At the trip each sits 0.3 V or more below
* its threshold. xmch has its own n-well on o1, so its threshold is xmc6's
xmcl  vdd nc  o1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch  vss pc  o1  o1  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire estimates
cw1   o1  vss 3f
cw2   g7c vss 2f
.ends stage2
