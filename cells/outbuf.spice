* ============================================================================
* outbuf.spice : inverter and hd buffer after the second stage
* ============================================================================
* The inverter's threshold sits near mid-rail (0.85 V at tt), inside o1's
* swing at every corner; its gate is the only load on o1 besides stage 2.
* The hd buf_2 gives out the edges of a standard cell for the logic.
*
* Node voltages: o1 rests at ~0.45 V or ~1.25 V (ss -40 C and ff 125 C,
* 1.62 V, either common mode); ob and out are at the rails.
* ============================================================================
.subckt outbuf vdd vss o1 out

* ---------------------------------------------------------------- inverter
* 1/0.15 against 2.5/0.15: mid-rail threshold, ~2 fF on o1
xmn   ob  o1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp   ob  o1  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ---------------------------------------------------------------- buffer
xbuf  ob  vss vss vdd vdd out sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire estimates
cw1   ob  vss 2f
.ends outbuf
