* stage2 draft
.subckt stage2 vdd vss P1 P2 nb o1

* ---------------------------------------------------------------- PMOS copies
xm4a  a4  P1  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b  a4  P1  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6a  a6  P2  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6b  a6  P2  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- PMOS cascodes
xmc4  g7  pc  a4  a4  sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc6  o1  pc  a6  a6  sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- NMOS cascodes
xmc7  g7  nc  a7  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc8  o1  nc  a8  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- NMOS mirror
xm7   a7  g7  vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8   a8  g7  vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- PMOS cascode bias
xrp   vdd xp  vss       sky130_fd_pr__res_high_po w=1 l=194
xmpb  pc  pc  xp  xp  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn  pc  nb  vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------- NMOS cascode bias
xrq   vdd xq  vss       sky130_fd_pr__res_high_po w=1 l=194
xmq   nc  pc  xq  xq  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb  nc  nc  xn  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrn   xn  vss vss       sky130_fd_pr__res_high_po w=1 l=194

cw1   o1  vss 3f
.ends stage2
