* ============================================================================
* bias.spice : reference mirror gates from the 10 uA pin
* ============================================================================
* ibias takes 10 uA, constant in temperature, from the bench's source
* (10 MOhm || 0.2 pF). nb is the gate of every NMOS sink of the comparator:
* a sink of X uA is nfet_01v8 L=4 W=3*X at nb. Each PMOS source copies a
* local PMOS diode fed from nb, at the density its headroom needs.
*
* Node voltages (op of the whole comparator at its trip, code +0; the same
* at CM 0.9 and 1.1 V, since no node of the bias sees the common mode):
*   node   ss -40 C 1.62 V   ff 125 C 1.62 V
*   nb     0.68 V            0.57 V
* ============================================================================
.subckt bias vdd vss ibias nb

* ---------------------------------------------------------------- reference
* W=30 L=4: Vov ~0.1 V, so every sink keeps saturation at 0.3 V on S
xmn0  ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7  as=8.7  pd=60.58 ps=60.58

* pin filter
* 100 kOhm and ~0.8 pF keep the pin's line noise off every mirror gate
xrf   ibias nb    vss       sky130_fd_pr__res_high_po w=1 l=300
xcf   nb    vss   vss   vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- wire estimates
cwn   nb    vss   5f
.ends bias
