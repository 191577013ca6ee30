# docslice

docslice is a trimmed continuous-time comparator for the loss-of-signal
detector of a 1.8 V optical-link receiver, on SKY130 (sky130A). Its input
offset is trimmed once at 27 C by a 7-bit sign-magnitude code that drives a
shunt trim pair on the preamp drains. The summed shunt current is mirrored
back into the tail, so trimming never starves the pair, and the shunt gates
are referred to the tail through a replica, so they sit well above threshold
at every code. SystemVerilog logic, clocked by the tester, runs the
successive-approximation search of the code and shifts it in and out.

## 1. Block diagram

```
 inp ──┬────────────┐                   ┌─ P1,P2 ─> stage2 ──> outbuf ──> out
       │ testsw     │     preamp        │  (cascoded PMOS     (inverter,
 vcm ──┤ test = 1:  ├──> NMOS pair,     │   common source)     hd buf_2)
       │ inp,inn to │    level-shifted  │
 inn ──┴ vcm ───────┘    PMOS loads ────┤─ D1,D2, S (tail)
         drvoff <── test                │
 ibias ─> bias ─ nb, pb ─> all blocks   shunt: trim pair on D1,D2, sources on S;
                                        sense copies -> mirror -> extra tail sink
 clk, rst_n, test, sdi ─> docslice_ctrl ─ code[6:0] ─> dac: resistor string on a
                          <─ out (two-flop sync)        replica diode at S -> G1,G2
                          ─> sdo, done
```

The blocks are hand-written SPICE subcircuits in `cells/` (bias, testsw,
preamp, shunt, dac, stage2, outbuf), with the top `cells/docslice.spice`.
The string, muxes and sign swap of the dac are regular and are typed out by
`cells/dac_gen.py`; the logic is `rtl/docslice_ctrl.sv`.

## 2. Results

RESULTS_TABLE

## 3. Use

Set up and run the main job, a trim of mismatch samples at the typical
corner (prints each sample's successive-approximation code and its offset
before and after trim):

    make trim

Run the project's own tests:

    make test

Both need ngspice 45 with d_cosim, Icarus Verilog and `signoff`, the
project's sign-off command, which is installed on the machine and is not part
of the project. `.ci/run` builds everything, runs `signoff run` on each
configuration in `signoff/` and then the tests. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`, with its reason.

## 4. Documents

The datasheet is not written yet. `docs/design-notes.md` keeps each design
failure met and each attempt at a missed limit; `docs/review.md` is the
design review table.
