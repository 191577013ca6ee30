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

With the drivers released to 1 MOhm and 20 mV apart, 0.009 mV is left between
the inputs (testsw bench on the schematic, every corner), which puts the two switches at about
0.45 kOhm in all. Drivers left at 1 kOhm would leave about 4 mV at the pair,
and the search would trim it in as offset.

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

## 2. Results

The table gives each row of the specification's locked limits with its worst
figure over the corners (tt 1.8 V 27 C; ss 1.62 V -40 C, res and cap high;
ff 1.98 V 125 C, res and cap low) and the mismatch samples that the row
names. Every figure is from the schematic (kind models), in the run of
`.ci/run` (`signoff run signoff/docslice.toml`) on this revision; no layout
is drawn yet. The rows that are not met are listed, with their reasons, in
`signoff/pending`.

| row | limit | worst | where | state |
|---|---|---|---|---|
| code error of the search, tt, 4 samples | <= 1 LSB | 1 | tt | met |
| code error of the search, every corner, 2 samples | <= 1 LSB | 1 | ss | met |
| wrong decisions, every corner | 0 | 0 | all | met |
| offset after trim, 27 C, tt | +-0.5 mV | 0.25 mV | tt sample 4 | met |
| untrimmed offset sigma (reported) | none | 4.34 mV | tt, 10 samples | reported |
| trim reach up / down | >= 20 mV | 25.1 / 25.1 mV | ss | met |
| steps of the wrong sign | 0 | 0 | all | met |
| trim step | 0.3 to 0.9 mV | 0.39 to 0.43 mV | ss, tt | met |
| offset at -40 and 125 C after trim at 27 C, 10 samples | +-2 mV | -2.62 mV | ff sample 6 | missed |
| offset shift, CM 0.9 to 1.1 V, full scale | <= 1.5 mV | 1.41 mV | ss | met |
| delay, 10 mV overdrive after 100 mV | <= 10 ns | 7.42 ns | ff | met (stretch 5 ns missed) |
| supply current, full-scale code, tt | <= 220 uA | 160 uA | tt | met |
| tail-feedback loop gain, peak | <= -6 dB | -23.4 dB | ff | met |
| outputs unknown after reset (Icarus) | 0 | 0 | | met |
| model against transistors | +-0.3 mV | | | model not built |
| logic bench around the model, flow slack and violations | | | | not built |

The project's own rows from the design review:

| row | limit | worst | state |
|---|---|---|---|
| DR1 residual input difference in test mode | <= 0.2 mV | 0.0095 mV (ff) | met |
| DR2 phase margin of the level-shifted loops | >= 60 deg | 66.4 deg (ss) | met |
| DR2 extra output transitions per step | 0 | 0 | met |
| DR5 trim step over temperature | +-5 % | +10.0 % (ss) | missed |
| DR6 stage-2 gain | >= 400 | 1356 (ff) | met |
| DR7 DAC settling at ss, CM 0.9 V | <= 1000 ns | 468 ns | met |

## 3. Use

Set up and run the main job, a trim of ten mismatch samples at the typical
corner by the search's own rule in DC (the drift bench), which prints each
sample's code and its offset before and after trim; the function bench runs
the same search with the logic itself in d_cosim:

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
