# docslice

docslice is a trimmed continuous-time comparator for the loss-of-signal
detector of a 1.8 V optical-link receiver, on SKY130 (sky130A). Its input
offset is trimmed once at 27 C by a 7-bit sign-magnitude code that drives a
shunt trim pair on the preamp drains. The summed shunt current is mirrored
back into the tail, so trimming never starves the pair, and the shunt gates
are referred to the tail through a replica at the bottom of the DAC's
resistor string, so they sit well above threshold at every code and the trim
step stays within a few per cent from -40 to 125 C. SystemVerilog logic,
clocked by the tester, runs the successive-approximation search of the code
and shifts it in and out. The core (preamp, shunt pair and feedback mirror)
is drawn in Magic from the kit's device generators.

## 1. Block diagram

```
 inp ──┬────────────┐                   ┌─ P1,P2 ─> stage2 ──> outbuf ──> out
       │ testsw     │     preamp        │  (cascoded PMOS     (inverter,
 vcm ──┤ test = 1:  ├──> NMOS pair,     │   common source)     hd buf_2)
       │ inp,inn to │    level-shifted  │
 inn ──┴ vcm ───────┘    PMOS loads ────┤─ D1,D2, S (tail)
         drvoff <── test                │
 ibias ─> bias ─ nb ─> all blocks       shunt: trim pair on D1,D2, sources on S;
                                        sense copies -> mirror -> extra tail sink
 clk, rst_n, test, sdi ─> docslice_ctrl ─ code[6:0] ─> dac: resistor string on a
                          <─ out (two-flop sync)        replica at its bottom tap,
                                                        on S -> G1,G2
                          ─> sdo, done
```

The blocks are hand-written SPICE subcircuits in `cells/` (bias, testsw,
preamp, shunt, dac, stage2, outbuf), with the top `cells/docslice.spice`.
The string, muxes and sign swap of the dac are regular and are typed out by
`cells/dac_gen.py`; the logic is `rtl/docslice_ctrl.sv`. The layout of the
core is drawn by `layout/core.tcl` (`make layout`) into `build/layout/`;
`doc/core_layout.png` is generated from it by `layout/core_png.py`.

The top cell `docslice` has the following ports.

| port | direction | range | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks, the DAC switches and the hd cells |
| inp, inn | analog in | CM 0.9 to 1.1 V | comparator inputs, from a source impedance of about 1 kOhm |
| vcm | analog in | 0.9 to 1.1 V | common mode that the test switches short the inputs to |
| ibias | analog in | 10 uA into the pin | temperature-constant bias, the only current reference |
| test | digital in | 0 or vdd | 1: inputs shorted to vcm by the bootstrapped switches |
| clk | digital in | 0 or vdd, up to 20 MHz | tester clock: the logic's clock and the switches' pump |
| code6..code0 | digital in | 0 or vdd | trim code, sign (code6) and magnitude, from the logic's hd buffers |
| out | digital out | 0 or vdd | 1 when v(inp) - v(inn) is above the trimmed offset (hd buf_2) |
| drvoff | digital out | 0 or vdd | 1 in test mode: the input drivers must be released to 1 MOhm or more |

With the drivers released to 1 MOhm and 20 mV apart, at most 0.0094 mV is
left between the inputs (testsw bench, every corner). Drivers left at 1 kOhm
would leave several mV at the pair, and the search would trim it in as
offset.

The logic `rtl/docslice_ctrl.sv` has these ports.

| port | direction | use |
|---|---|---|
| clk | in | tester clock |
| rst_n | in | asynchronous reset, active low: code +0, no search |
| test | in | with a rising start: run the search |
| start | in | rising edge starts the search (test = 1) or loads the shifted-in code (test = 0) |
| sdi | in | serial code in, bit 6 first, on every clock outside a search |
| comp | in | the comparator's out, through a two-flop synchroniser |
| code[6:0] | out | trim code to the comparator |
| sdo | out | serial code out, bit 6 first after done |
| done | out | the search has finished |

The search runs on the level index i = 0 to 127, which orders the offsets
(i >= 64 is code +(i - 64), i < 64 is code -(63 - i)). Each of the seven
decisions waits 20 clocks (2 us at 10 MHz) and keeps its bit while out is
low, so the offset left after trim lies in [0, one step).

@@RESULTS@@
