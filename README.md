# docslice

docslice is a trimmed continuous-time comparator for the loss-of-signal
detector of a 1.8 V optical-link receiver, on SKY130 (sky130A). Its input
offset is trimmed once at 27 C by a 7-bit sign-magnitude code that drives a
shunt trim pair on the preamp drains. The summed shunt current is mirrored
back into the tail, so trimming never starves the pair, and the shunt gates
are referred to the tail through a replica at the bottom of the DAC's
resistor string, so they sit well above threshold at every code and the trim
step stays within a few per cent from -40 to 125 C. The preamp's diode
loops are damped (about 5 % overshoot) and the second stage's output is
clamped short of its rails, so the comparator decides within 9.0 ns after
a 100 mV underdrive at every corner and temperature. SystemVerilog logic,
clocked by the tester, runs the successive-approximation search of the code
and shifts it in and out. The core (preamp, shunt pair and feedback mirror)
is drawn in Magic from the kit's device generators. A real-number
SystemVerilog model, fitted at every corner from block simulations, stands in
for the transistors in the logic's self-checking bench and in records too
long for simulation, and the logic goes through the kit's stock OpenROAD
flow. The datasheet is `doc/datasheet.md`.

## 1. Block diagram

```
 inp ──┬────────────┐                   ┌─ P1,P2 ─> stage2 ──> outbuf ──> out
       │ testsw     │     preamp        │  (cascoded PMOS     (inverter,
 vcm ──┤ test = 1:  ├──> NMOS pair,     │   common source,     hd buf_2)
       │            │    damped         │   o1 clamped)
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

With the drivers released to 1 MOhm and 20 mV apart, at most 0.0095 mV is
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

## 2. Results

The table gives each row of the specification's locked limits with its worst
figure over the corners (tt 1.8 V 27 C; ss 1.62 V -40 C, res and cap high;
ff 1.98 V 125 C, res and cap low), over -40 and 125 C at every corner for
the delay rows, and over the mismatch samples that the row names. Every
figure comes from the clean-clone `.ci/run` of commit 92a5dcb (run G, also
named by the datasheet), which ran `signoff run` on both configurations.
The preamp and the shunt cell are
simulated from their extracted layout (capacitance) in every bench, and the
other blocks from their schematics; signoff marks such mixed runs "on the
schematic" in its table, and its notes list the blocks that had no layout.
Model figures come from the real-number model with the tables that run G's
model bench checks. Run G took 30.2 minutes on eight cores (empty HOME,
CI=true) and gave 255 tests passed, 0 failed. docslice_core ended SIGNOFF
PASS. docslice ended SIGNOFF OPEN: every locked row is met, and two of the
project's own rows are open and listed in `signoff/pending`, trim_supply
(the trim against the supply) and drift_large_code (large codes over
temperature; its one miss is a case beyond the trim's reach). Only SIGNOFF
PASS is signed off. KLU in four benches then gave the same figures on
local runs (design notes 1.29), but the clean-clone runs of the next two
commits failed on bench time-outs (the startup bench at ff, then the core
bench of the drawn core, which ran past 10 minutes) and took 28.7 and 31.3
minutes: the time of one tree varies here by more than a quarter from run
to run, and CI is not within 30 minutes with margin. Both benches now have
20 minutes. The clean-clone run of that commit (3040440) took 23.5
minutes, rc 0: docslice SIGNOFF OPEN on the same two pending rows,
docslice_core SIGNOFF PASS, 255 tests passed.

| row | limit | worst | where | netlist | state |
|---|---|---|---|---|---|
| SAR code within one step of the optimum, tt, 4 samples | <= 1 LSB | 1 | tt sample 1 | extracted core | met |
| the same at every corner, 2 samples | <= 1 LSB | 1 | tt sample 1 | extracted core | met |
| wrong decisions and shifted-out code, every corner | 0 | 0 | all | extracted core | met |
| offset after trim, 27 C, tt, 4 samples | +-0.5 mV | 0.369 mV | tt sample 3 | extracted core | met |
| untrimmed offset sigma, 10 samples (reported) | none | 7.28 mV | tt | extracted core | reported |
| trim reach up / down | >= 20 mV | 23.44 / 23.46 mV | ff | extracted core | met |
| steps of the wrong sign | 0 | 0 | all | extracted core | met |
| trim step | 0.3 to 0.9 mV | 0.369 to 0.483 mV | ff, ss | extracted core | met |
| offset at -40 and 125 C after trim at 27 C, 10 samples | +-2 mV | 0.548 mV | ff sample 2 | extracted core | met (stretch 1 mV met) |
| offset shift, CM 0.9 to 1.1 V, full scale | <= 1.5 mV | 1.18 mV | ss | extracted core | met |
| delay, 10 mV overdrive after 100 mV, every corner at -40 and 125 C | <= 10 ns | 8.96 ns | ff 125 C | extracted core | met (stretch 5 ns missed) |
| supply current, full-scale code, tt (largest of +-50 mV and the trip) | <= 220 uA | 163.6 uA | tt | extracted core | met |
| tail-feedback loop gain, peak | <= -6 dB | -28.1 dB | ff | extracted core | met |
| start-up failures, fast and slow supply ramps, test mode | 0 | 0 | all | extracted core | met |
| model minus transistors, trimmed offset, 0 and +-12 mV in series, -40, 0, 27, 85, 125 C, 3 samples | +-0.3 mV | 0.096 mV | tt sample 1 | model, extracted core | met |
| outputs unknown after reset (Icarus) | 0 | 0 | | RTL | met |
| tester-mode bench around the model, failures | 0 | 0 | | RTL, model | met |
| worst setup slack, slow and fast, 5 % derate | >= 0 | 35.30 ns | slow | routed logic | met |
| worst hold slack, slow and fast, 5 % derate | >= 0 | 0.155 ns | fast | routed logic | met |
| routing, antenna and DRC violations | 0 | 0 | | routed logic | met |

The delay's worst case is code +63, CM 0.9 V, out falling. Its worst figure
at each corner and temperature end, in ns:

| corner | -40 C | 125 C |
|---|---|---|
| tt, 1.8 V | 8.32 | 8.82 |
| ss, 1.62 V, res and cap high | 8.91 | 8.93 |
| ff, 1.98 V, res and cap low | 8.05 | 8.96 |

The stretch delay of 5 ns is missed at every corner: the fastest case is
4.22 ns and the slowest 8.96 ns (ff, 125 C), and the attempts are in the
design notes, section 2.4.

The project's own rows, from the design review (run G; the sat bench's
cells are schematic, the others use the extracted core):

| row | limit | worst | where | state |
|---|---|---|---|---|
| DR1 residual input difference in test mode | <= 0.2 mV | 0.0094 mV | ff | met |
| R3.4 closed-loop overshoot of D1, D2 and F (core bench) | <= 10 % | 5.08 % | ss | met |
| DR2 extra output transitions per step, every corner at -40 and 125 C | 0 | 0 | all | met |
| DR5 trim step at -40 and 125 C against 27 C | +-5 % | +1.83 % | ss | met |
| DR6 stage-2 gain | >= 400 | 859 | ff | met |
| DR7 DAC settling at ss, CM 0.9 V | <= 1000 ns | 755 ns | ss | met |
| R3.2 feedback current against the shunt cell's current | +-3 % | +1.69 % | ff | met |
| R3.1 Vds - Vdsat of every biased device (schematic cells) | >= 0.1 V | 0.104 V | ss | met |
| mean trim step at 27 C (lsb bench, the planted string fault's row) | 0.3 to 0.9 mV | 0.364 mV | ff | met |
| R5.5 trim_supply: offset at 1.62 and 1.98 V less that at 1.8 V, codes +0 and +-63, CM 0.9 and 1.1 V, -40, 27, 125 C | +-0.2 mV | 0.760 mV | ss 125 C, CM 1.1 V, code +63 | open (pending) |
| R5.2 drift_large_code: 12 mV of each sign in series, trimmed at 27 C, offset at -40 and 125 C, 4 samples | +-1 mV | -2.12 mV (0.913 mV within the reach) | ff sample 1, beyond the reach | open (pending) |
| R5.2 model_agreement_all: the model row on all four samples | +-0.3 mV | 0.096 mV | tt sample 1 | met |

The core alone (`signoff run signoff/docslice_core.toml` on the same commit,
extracted) ends SIGNOFF PASS: zero DRC errors in KLayout's and Magic's
rules, LVS match for both cells, capacitance extracted (preamp 3114 um^2,
shunt 1152 um^2), and core_loop_overshoot met with 5.08 % at ss (limit
10 %). The loads' loop is damped by 0.13 pF MOS capacitors from each D to
vss and a light follower output P, and its step response at ss peaks at
3.8 % at 2.5 ns (datasheet, figure 5). The two clamps on
stage 2's output keep its cascodes out of triode, which is what keeps the
damped comparator within the delay row (design notes, 2.4 to 2.6). The
DAC's string is tied to S by a 12/12 MOS capacitor at its top and an 8/8 at
its bottom, so that a fast move of S, which a one-sided input step makes,
does not leave the trim gates behind: at full-scale codes that lag was a
differential shunt current and cost up to 2 ns (design notes, 2.7). It
lengthened the DAC's settling (DR7, 755 ns at ss) and leaves the tester's
20 MHz clock little margin (datasheet, section 8).

The corner crossings outside CI (slow and cold, fast and hot at 1.62 and
1.98 V, slow and hot at 1.62 V with resistors high and low, resistors
against transistors) are recorded in the design notes, section 3 (`make
crossings` on commit 9395d40). Every row held at every crossing; the
closest were the delay at ff with the resistors and capacitors high
(9.60 ns at 125 C), DR5 there (+4.5 %) and the lsb bench's mean step at ss
with them low (0.314 mV against 0.3 mV). On this revision's DAC the lsb
bench gives +3.41 % and 0.318 mV there; the other benches were not run at
the crossings.

The trim against the supply and large codes (design notes 2.9, 2.10;
datasheet 5.5): the string diode's sink is cascoded, with its cascode gate
on its own branch, which took the offset's move at full-scale code for a
supply of 1.62 V against 1.8 V from 1.178 to 0.760 mV at ss; the string
source, with 0.22 V across it at 1.62 V and CM 1.1 V, and the preamp's own
output conductance are left. A detector that holds its threshold over the
whole supply, common-mode and temperature range with a part at full-scale
code cannot set it below about 3.2 mV, plus its noise.

## 3. Use

Set up and run the main job, a trim of ten mismatch samples at the typical
corner by the search's own rule (the drift bench), which builds the cells,
the logic and the core's layout first and prints each sample's code and its
offset before and after trim:

    make trim

Run the project's own tests:

    make test

The logic's OpenROAD flow runs in its own bench (`make flow-bench`). The
tools needed are ngspice 45 with d_cosim, Icarus
Verilog, Magic with the sky130A PDK, Yosys, OpenROAD, KLayout and
OpenROAD-flow-scripts (in $FLOW_HOME), Python 3 with matplotlib for the
plots, and `signoff`, the project's sign-off command, which is installed on
the machine and is not part of the project. `.ci/run` builds everything,
runs `signoff run` on each configuration in `signoff/` and then the tests.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, with its reason. Other targets:

| target | what it does |
|---|---|
| `make crossings` | each block's shortest bench at the corner crossings (design notes, section 3) |
| `make layout-png` | redraws `doc/core_layout.png` |
| `make step-plot` | redraws `doc/plot_step.png`, the loads' step response, from the last `signoff run` of the drawn core |
| `make model-params` | rewrites the model's tables `model/params/CORNER.txt` from the model bench's fit |
| `make linearity` | the full code against temperature at each corner, from the model |
| `make logic-bench` | the Icarus reset test and the tester-mode bench around the model |
| `make flow-bench` | the logic through the OpenROAD flow, and its slack and violations |
| `python3 doc/plots.py VALUES.csv FOLDER` | the datasheet's plots from a run's values.csv |

## 4. Model, logic and flow

The model (`model/docslice_model.sv`) gives the offset as the sample's
untrimmed offset at the code centre (a parabola through -40, 27 and 125 C)
less the trim: the nominal step, with its temperature dependence fitted
through -40, 0, 27, 85 and 125 C, times the level plus the step's
deviation from a straight line, scaled on each sign by the sample's own
step in four segments (codes 0 to 15, 15 to 31, 31 to 47, 47 to 63) and by
the sample's own step ratio at -40 and 125 C; and the delay as t0 + q /
overdrive after a 100 mV underdrive, with one table a corner. The model
bench's simulations are plain ngspice decks (`benches/model_nominal.sp`,
`model_dac.sp`, `model_delay.sp`, `model_sample.sp`, each with its
parameters at the top); `benches/model.py` composes each with the corner's
header and netlist, runs it, fits and compares. A nominal run at each
corner simulates the nominal circuit at sixteen levels at five
temperatures, the DAC alone at every level, five overdrives and the DAC's
settling, fits the table (`model/fit.py`) and fails when the fit has moved
the committed table beyond `model/fit.py`'s tolerance. Each of four
mismatch samples a corner is then trimmed by the search's rule three times,
with the inputs shorted and with 12 mV of each sign in series (codes out to
-63), and the model's trimmed offset, with the committed table, is
compared with the transistors' at -40, 0, 27, 85 and 125 C. The tester-mode bench
(`tb/logic_tester.sv`, `tb/logic_bench.sv`) runs the logic against the
model at each corner's committed table. `flow/` runs the logic through
OpenROAD-flow-scripts on sky130hd at the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty with a 50 ns clock, a 5 % derate and a 0.1 ns
hold margin, and `flow/flow_report.py` reads the flow's own reports.

Three faults are planted by `signoff run` in copies of the project: the
followers' bodies on vss (caught by the saturation-margin row), the shift-out
order reversed in the logic (caught by the logic bench), and the string's
sink at half its width, which halves the trim step and the model's step
(caught by the lsb bench's step row). The drawn core's configuration plants
the damping capacitors' plates on P1 and P2 instead of vss in the layout
(caught by LVS).

## 5. Documents

The datasheet is `doc/datasheet.md`; its plots are generated by
`doc/plots.py` from run G's values and the model's tables, and the loads'
step response by `doc/step_plot.py` from the core bench's waveform of the
drawn core (`make step-plot`). `doc/design-notes.md` keeps each design
failure met and each attempt at a missed limit; `doc/design_review.rst` is
the design review table. `doc/core_layout.png` (generated by
`layout/core_png.py`) shows the drawn core: the preamp on the left, with the
input pair in its common-centroid row and the followers in their own
pockets, and the shunt cell on the right.
