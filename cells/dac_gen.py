#!/usr/bin/env python3
"""Generate cells/dac.spice, the trim DAC of docslice.

The string (127 units), the two 64:1 binary tree muxes (126 switches each)
and the sign swap are regular, so they are written by this script; the sizes
and their reasons are set here, once, and HEADER carries the hand
calculations. Run from the project's root:

    python3 cells/dac_gen.py            (writes cells/dac.spice)
"""
import os
import sys

# ---------------------------------------------------------------- header
HEADER = """\
* Node voltages (op of the whole comparator at its trip with the DC fixture,
* code +0, and G1, G2 also at codes +63 and -63, where S, Gt and Gr stay
* within 2 mV of their values at +0):
*   node               ss -40 C 1.62 V       ff 125 C 1.62 V
*                      CM 0.9    CM 1.1      CM 0.9    CM 1.1
*   S                  0.32      0.51        0.45      0.65
*   Gt = top tap       1.20      1.39        1.19      1.38
*   Gr = bottom tap    1.05      1.25        1.07      1.26
*   G1, G2 at +0       1.13      1.32        1.13      1.32
*   G1/G2 at +63       1.20/1.05 1.40/1.25   1.19/1.07 1.38/1.27
*   G1/G2 at -63       1.05/1.20 1.25/1.40   1.07/1.19 1.27/1.38
*   delta, mV          1.15      1.14        0.94      0.94
*   Vsd Gt source      0.42      0.22        0.43      0.24
*   Vov shunt at Gr    0.10      0.10        0.18      0.18
*   Vsg switch         1.05-1.20 1.25-1.40   1.07-1.19 1.26-1.38
*   Vsg-|Vtp| at Gr    0.08      0.28        0.59      0.78
*   ps (string diode)  0.42      0.42        0.71      0.71
*   ys (sink's drain)  0.20      0.20        0.28      0.28
*   nc (its cascode)   0.90      0.90        0.84      0.84
* Gr - S is a replica unit's Vgs at I_R/4; delta = I_R x R_u at the res
* corner and temperature; switch gates at 0 V, |Vtp| 0.97 V (ss) and 0.48 V
* (ff) with Vsb <= 0.14 V.
* The Gt source stays in saturation at CM 1.1 V: Vsd 0.22-0.24 V against a
* Vdsat of 0.07 (ss) and 0.10 V (ff), and its current falls 0.6-0.7 % from CM
* 0.9 to 1.1 V. The headroom plan's vdd - 0.25 V (1.37 V) for the source and
* 1.35 V for the top tap, both now Gt, are missed there by 14-26 and 33-46 mV;
* the margin is taken in Vsd instead.
* The bottom shunt keeps 0.10 V of overdrive at ss -40 C (0.52 uA a unit),
* so the shunts stay above threshold over the whole span.
* Worst switch: Gr (t127) at ss -40 C, CM 0.9 V, 31 kOhm on; seven in series
* into the 0.2 pF of G1 or G2. G1 - G2 settles to a quarter step in
* 0.25-0.76 us after full-scale steps there (dacsettle bench); the longest
* is set by Gt's capacitor to S, through the string (design notes 2.7).
"""

# ---------------------------------------------------------------- sizes
W_SW, L_SW = 1.0, 0.15      # mux and swap switches, pfet_01v8
R_W, R_L = 1.0, 0.45        # string unit, res_high_po (~549 Ohm at 27 C)
W_SRC, L_SRC = 40, 4        # string source and its diode, pfet_01v8: I_R = 2.08 uA
W_SNK, L_SNK = 8.5, 6       # the diode's sink, nfet_01v8 at nb: 2.08 uA
W_SNC, L_SNC = 8.3, 1       # its cascode, nfet_01v8 at nc
W_NCK, L_NCK = 1.8, 8       # nc's reference sink, nfet_01v8 at nb: 0.26 uA
W_NCP, L_NCP = 5, 4         # its pfet_01v8 diode and the copy into nc
W_NCD, L_NCD = 0.5, 20      # nc's diode, nfet_01v8: nc ~0.85-0.95 V
W_REP, L_REP = 1, 4         # replica unit, the shunt unit's size
N_REP = 4                   # replica units in parallel at the bottom tap
W_CG, L_CG = 5, 5           # MOS capacitors G1, G2 to S
W_CR, L_CR = 8, 8           # MOS capacitor Gr to S
W_CT, L_CT = 12, 12         # MOS capacitor Gt to S
W_INN, W_INP, L_INV = 0.65, 1.0, 0.15   # select-line inverters
N_TAPS = 128                # t0 = Gt (top) .. t127 = Gr (bottom, replica)
BITS = 6                    # magnitude bits code5..code0

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_high_po"


def g(x):
    """Format a size: no trailing zeros."""
    return ("%.4f" % x).rstrip("0").rstrip(".")


def mos(name, d, gate, s, b, model, w, l):
    a = 0.29 * w
    p = 2 * (w + 0.29)
    return "%-8s %-6s %-6s %-6s %-4s %s w=%s l=%s ad=%s as=%s pd=%s ps=%s" % (
        name, d, gate, s, b, model, g(w), g(l), g(a), g(a), g(p), g(p))


def tap(i):
    """Name of tap i: t0 is the top Gt, t127 the replica's node Gr."""
    if i == 0:
        return "Gt"
    return "Gr" if i == N_TAPS - 1 else "t%d" % i


def tree(prefix, leaf_tap, out):
    """A 64:1 binary tree of PMOS switches, n-wells on the top tap Gt.

    Level k (1..6) is selected by bit k-1: the switch from child 2j is on
    when the bit is 0 (gate = codeK), the one from child 2j+1 when it is 1
    (gate = codeKb, the inverted line). leaf_tap(m) is the tap of magnitude m.
    """
    lines = []
    prev = [tap(leaf_tap(m)) for m in range(2 ** BITS)]
    for k in range(1, BITS + 1):
        bit = k - 1
        n = len(prev) // 2
        nodes = [out] if n == 1 else ["%s%d_%d" % (prefix, k, j) for j in range(n)]
        lines.append("* level %d, selected by code%d (%d nodes)" % (k, bit, n))
        for j in range(n):
            lines.append(mos("xs%s%d_%da" % (prefix, k, j), nodes[j], "code%d" % bit,
                             prev[2 * j], "Gt", PFET, W_SW, L_SW))
            lines.append(mos("xs%s%d_%db" % (prefix, k, j), nodes[j], "c%db" % bit,
                             prev[2 * j + 1], "Gt", PFET, W_SW, L_SW))
        prev = nodes
    return lines


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    header = HEADER.rstrip("\n")
    out = []
    out.append("* " + "=" * 76)
    out.append("* dac.spice : trim DAC, a resistor string floating on a replica of the shunts")
    out.append("* GENERATED by cells/dac_gen.py (python3 cells/dac_gen.py): edit the")
    out.append("* generator, not this file.")
    out.append("* " + "=" * 76)
    out.append(header)
    out.append("* " + "=" * 76)
    out.append(".subckt dac vdd vss S nb code6 code5 code4 code3 code2 code1 code0 G1 G2")
    out.append("")
    out.append("* " + "-" * 64 + " string source and replica")
    out.append("* I_R = 2.08 uA into the top tap Gt, from a copy of a local PMOS diode at low")
    out.append("* density (Vdsat ~0.07 V): Gt sits within ~0.3 V of vdd at ss 125 C, CM")
    out.append("* 1.1 V, where a mirror at the bias cell's former pb density kept only")
    out.append("* 0.04 V of saturation margin. The diode's sink is L=6: at L=4 its current")
    out.append("* rose 2.2 % by 125 C and at L=8 fell 1.9 %, from its drain at ~1 V against")
    out.append("* the reference diode's 0.6 V; the step's tempco follows it. 8.3/6 rather")
    out.append("* than 8/6 (2 uA): the step at ss with the resistors low was 0.294 mV;")
    out.append("* 8.6/6 gave 0.335 mV there but 0.75 ns more delay at full scale (design")
    out.append("* notes 2.7)")
    out.append(mos("xmsd", "ps", "ps", "vdd", "vdd", PFET, W_SRC, L_SRC))
    out.append("* the diode's sink, cascoded: without the cascode its drain sat at")
    out.append("* ps = vdd - Vsg, and its current rose 0.8 % for each 0.18 V of supply")
    out.append("* (the trim's gain 1.5 %, design notes 2.9); now 0.01 %. L=6: that drain")
    out.append("* also fell at cold with Vsg and gave I_R a tempco of its own; at L=8")
    out.append("* under the cascode DR5 went from 0.8..2.6 % to -0.3..3.5 %, at L=6 it")
    out.append("* is 1.3..2.2 % (lsb bench)")
    out.append(mos("xmss", "ys", "nb", "vss", "vss", NFET, W_SNK, L_SNK))
    out.append(mos("xmsc", "ps", "nc", "ys", "vss", NFET, W_SNC, L_SNC))
    out.append("* nc: a long diode at 0.26 uA, fed through its own pfet diode from nb;")
    out.append("* nc holds ys at 0.20 V (ss -40 C) to 0.28 V (ff 125 C), 10 Ut and more,")
    out.append("* and the cascode 0.22 V under ps at ss -40 C 1.62 V")
    out.append("* (header). Fed from a copy of the string diode instead, nc and the")
    out.append("* string closed a loop with a second, zero-current state: every")
    out.append("* operating point of the whole circuit fell back on true gmin stepping")
    out.append("* and took several times as long (design notes 2.9)")
    out.append(mos("xmnk", "pq", "nb", "vss", "vss", NFET, W_NCK, L_NCK))
    out.append(mos("xmnq", "pq", "pq", "vdd", "vdd", PFET, W_NCP, L_NCP))
    out.append(mos("xmnp", "nc", "pq", "vdd", "vdd", PFET, W_NCP, L_NCP))
    out.append(mos("xmnd", "nc", "nc", "vss", "vss", NFET, W_NCD, L_NCD))
    out.append(mos("xmsrc", "Gt", "ps", "vdd", "vdd", PFET, W_SRC, L_SRC))
    out.append("* replica: %d shunt units (1/4) in parallel at the bottom tap, p-wells on S," % N_REP)
    out.append("* carrying the whole string current. Gr - S is a unit's Vgs at I_R/%d (Vov" % N_REP)
    out.append("* 0.10-0.18 V), so the code centre sits 63.5 delta above it. A unit's")
    out.append("* overdrive there rises with temperature at fixed current, and the shunts'")
    out.append("* transconductance then falls faster than the pair's: this leans against the")
    out.append("* string's tempco and the pair's weak-inversion gm (DR5)")
    for k in range(N_REP):
        out.append(mos("xmr%d" % k, "Gr", "Gr", "S", "S", NFET, W_REP, L_REP))
    out.append("")
    out.append("* " + "-" * 64 + " string")
    out.append("* 127 units w=%s l=%s: ~549 Ohm, delta = 2.08 uA x R_u ~1.14 mV; the head" % (g(R_W), g(R_L)))
    out.append("* (~299 Ohm, no tempco) is 54 % of R_u, so R_u moves -1.3 % / +2.8 % at")
    out.append("* -40 / 125 C. Poly over the n-well on Gt: its capacitance follows S.")
    for i in range(N_TAPS - 1):
        out.append("xr%-4d %-5s %-5s Gt %s w=%s l=%s" % (i, tap(i), tap(i + 1), RES, g(R_W), g(R_L)))
    out.append("* t0 is Gt, t127 is Gr")
    out.append("")
    out.append("* " + "-" * 64 + " select-line inverters")
    out.append("* minimum-length CMOS inverters on vdd: each line drives <= 64 switch gates")
    out.append("* (~0.15 pF), edges of a few ns against a 1 us settling budget")
    for k in range(BITS + 1):
        out.append(mos("xin%d" % k, "c%db" % k, "code%d" % k, "vss", "vss", NFET, W_INN, L_INV))
        out.append(mos("xip%d" % k, "c%db" % k, "code%d" % k, "vdd", "vdd", PFET, W_INP, L_INV))
    out.append("")
    out.append("* " + "-" * 64 + " muxes")
    out.append("* pfet %s/%s switches, n-wells on the top tap Gt (DR7): Vsb <= 0.14 V, so at ss -40 C" % (g(W_SW), g(L_SW)))
    out.append("* with taps at 1.05-1.19 V and gates at 0 V each has 11-31 kOhm; seven in")
    out.append("* series (six levels and the swap) settle the G nodes in < 1 us (header)")
    out.append("* hi mux: magnitude m selects t(63-m)")
    out += tree("h", lambda m: 63 - m, "hi")
    out.append("* lo mux: magnitude m selects t(64+m)")
    out += tree("l", lambda m: 64 + m, "lo")
    out.append("")
    out.append("* " + "-" * 64 + " sign swap")
    out.append("* code6 = 0: G1 = hi, G2 = lo; code6 = 1: G1 = lo, G2 = hi (same switches)")
    out.append(mos("xsw1h", "G1", "code6", "hi", "Gt", PFET, W_SW, L_SW))
    out.append(mos("xsw2l", "G2", "code6", "lo", "Gt", PFET, W_SW, L_SW))
    out.append(mos("xsw1l", "G1", "c6b", "lo", "Gt", PFET, W_SW, L_SW))
    out.append(mos("xsw2h", "G2", "c6b", "hi", "Gt", PFET, W_SW, L_SW))
    out.append("")
    out.append("* " + "-" * 64 + " coupling capacitors to S")
    out.append("* nfet MOS capacitors, gate on G1, G2, Gr and Gt, drain = source = p-well on S;")
    out.append("* %s/%s ~0.2 pF, > 19x the G nodes' capacitance to ground, so G1, G2" % (g(W_CG), g(L_CG)))
    out.append("* follow a step of S within 5 %% (header). Gt has %s/%s (~1.2 pF) and" % (g(W_CT), g(L_CT)))
    out.append("* Gr %s/%s (~0.55 pF): the string, taps and trees have ~0.46 pF to ground" % (g(W_CR), g(L_CR)))
    out.append("* (tap wires, the switches' gates on the code lines), and with 5/5 at both")
    out.append("* ends a fast step of S left about half of it on them; at full-scale codes")
    out.append("* that common shift of G1, G2 against S is a differential shunt current,")
    out.append("* which cost 2 ns of delay. Gt, which the replica does not hold, takes the")
    out.append("* larger one; its settling through the string sets DR7 (design notes 2.7)")
    out.append(mos("xcg1", "S", "G1", "S", "S", NFET, W_CG, L_CG))
    out.append(mos("xcg2", "S", "G2", "S", "S", NFET, W_CG, L_CG))
    out.append(mos("xcgr", "S", "Gr", "S", "S", NFET, W_CR, L_CR))
    out.append(mos("xcgt", "S", "Gt", "S", "S", NFET, W_CT, L_CT))
    out.append("")
    out.append("* " + "-" * 64 + " wire estimates")
    out.append("* estimates of the wiring's capacitance to the substrate (not devices)")
    out.append("cw1   G1  vss 3f")
    out.append("cw2   G2  vss 3f")
    out.append("cw3   Gr  vss 5f")
    out.append("cw4   Gt  vss 5f")
    out.append("cw5   hi  vss 2f")
    out.append("cw6   lo  vss 2f")
    out.append("* taps: ~10 um of metal from the string to two leaf switches")
    for i in range(1, N_TAPS - 1):
        out.append("cwt%-4d %-5s vss 1f" % (i, tap(i)))
    out.append("* tree nodes: ~5 um of metal between levels")
    for prefix in ("h", "l"):
        for k in range(1, BITS):
            for j in range(2 ** (BITS - k)):
                out.append("cw%s%d_%-3d %s%d_%-3d vss 0.5f" % (prefix, k, j, prefix, k, j))
    out.append(".ends dac")
    path = os.path.join(here, "dac.spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    print("wrote %s" % path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
