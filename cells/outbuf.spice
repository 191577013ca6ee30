* ============================================================================
* outbuf.spice : current-starved inverter and hd buffer after stage 2
* ============================================================================
* A detector can sit at its trip for long stretches, with o1 parked at the
* inverter's threshold. A plain 1/0.15 : 2.5/0.15 inverter then drew about
* 48 uA at tt (200 uA at ff 125 C 1.98 V), so the inverter is starved by a
* long device on each rail, and its switches are long enough for a gain
* that carries ob through the buf_2's own threshold quickly. On the supply
* bench's ramp (1 mV in 10 us) the cell adds about 3 uA at the trip,
* averaged over a clock period, at tt. The buf_2 still draws up to 11 uA
* (tt) at the single o1 voltage that puts ob at its threshold, and 90 uA at
* ff 125 C 1.98 V.
*
* Node voltages (op of the whole comparator at its trip, code +0; out loaded
* by a dfxtp_1 D input; the cell is the same at either common mode):
*   node        ss -40 C 1.62 V         ff 125 C 1.62 V
*               CM 0.9    CM 1.1        CM 0.9    CM 1.1
*   o1          0.69      0.69          0.75      0.75
*   ob          0.81      0.81          0.81      0.81
*   a1          1.61      1.61          1.48      1.48
*   b1          0.01      0.01          0.09      0.09
*   out         1.62      1.62          1.62      1.62
* Threshold (ob at vdd/2): o1 = 0.69 V at ss, 0.75 V at ff 1.62 V, 0.79 V at
* tt, 0.92 V at ff 1.98 V. With the inputs 10 mV apart, o1 sits at 0.29-0.43 V
* or 1.30-1.66 V (stage 2's clamps), ob within 3 mV and out within 0.01 mV of
* the rails.
* ============================================================================
.subckt outbuf vdd vss o1 out

* ---------------------------------------------------------------- starved inverter
* rail limiters: gates on the far rail, long and narrow, the pfet at half
* the nfet's length for its lower mobility; they cap the inverter's own
* crowbar at 1.9 uA (tt) and 5.0 uA (ff 125 C 1.98 V). At L 2 and 4 (0.9 uA
* at ss 125 C) ob took 2 ns to reach the buf_2's threshold on the slowest
* delay case; at 1 and 2 it is 0.3 to 0.5 ns faster. Their gates stay on
* the rails: a limiter gated from nb kicked every sink of the comparator
* when ob switched (design notes 2.4)
xmps  a1  vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmns  b1  vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switches: L 0.25 and 0.5 for output resistance, so the buf_2 sees a fast
* edge (at L 0.15 it added 7 uA, not 3); 1 against 0.42 for a threshold
* near 0.8 V (tt); 0.46 um2 of gate on o1, less than the plain inverter.
* The long pfet pulls the threshold down towards vdd - |Vtp|: on the
* delay bench the cases with o1 falling come up to 1.5 ns (ss) and 2.7 ns
* (ff) later than with the plain inverter, none later at tt, and the
* slowest case, o1 rising, is unchanged or a little faster at every corner
xmp   ob  o1  a1  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn   ob  o1  b1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- buffer
xbuf  ob  vss vss vdd vdd out sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire estimates
cw1   ob  vss 2f
.ends outbuf
