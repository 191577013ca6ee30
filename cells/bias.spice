* ============================================================================
* bias.spice : reference mirror gates from the 10 uA pin
* ============================================================================
* ibias takes 10 uA, constant in temperature, from the bench's source
* (10 MOhm || 0.2 pF). nb and pb are the gates of every NMOS sink and PMOS
* source of the comparator: a sink of X uA is nfet_01v8 L=4 W=3*X at nb, a
* source of X uA is pfet_01v8 L=4 W=6*X at pb.
*
* Node voltages (hand estimate; an op of the whole comparator at its trip
* gives the same within 0.02 V, at CM 0.9 and 1.1 V alike, since no node
* of the bias sees the common mode):
*   node   ss -40 C 1.62 V   ff 125 C 1.62 V
*   nb     0.68 V            0.57 V
*   pb     0.35 V (vdd-1.27) 0.59 V (vdd-1.03)
* The pb branch sink keeps Vds = pb >= 0.35 V against its 0.08 V Vdsat.
* ============================================================================
.subckt bias vdd vss ibias nb pb

* ---------------------------------------------------------------- reference
* W=30 L=4: Vov ~0.1 V, so every sink keeps saturation at 0.3 V on S
xmn0  ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7  as=8.7  pd=60.58 ps=60.58

* pin filter
* 100 kOhm and ~0.8 pF keep the pin's line noise off every mirror gate
xrf   ibias nb    vss       sky130_fd_pr__res_high_po w=1 l=300
xcf   nb    vss   vss   vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- pmos reference
* 10 uA sink into the PMOS diode; W=60 L=4 holds the source mirrors at Vov ~0.13 V
xmn1  pb    nb    vss   vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7  as=8.7  pd=60.58 ps=60.58
xmp0  pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ---------------------------------------------------------------- wire estimates
cwn   nb    vss   5f
cwp   pb    vdd   5f
.ends bias
