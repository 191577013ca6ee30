# docslice datasheet

docslice is a trimmed continuous-time comparator for the loss-of-signal
detector of a 1.8 V optical-link receiver on SKY130 (sky130A). An NMOS pair
with level-shifted PMOS diode loads, damped by capacitance on their drains,
drives a cascoded PMOS second stage whose output is clamped short of its
rails, a current-starved inverter and a sky130_fd_sc_hd buffer. Its input offset is
trimmed once at 27 C by a 7-bit sign-magnitude code. The code sets two gate
voltages from a resistor-string DAC, and these drive a shunt trim pair on the
preamp drains. The pair's summed current is mirrored back into the tail, so
trimming never starves the input pair, and the shunt gates are referred to
the tail through a replica at the string's bottom tap, so they sit well above
threshold at every code and the trim step moves only a few per cent from -40
to 125 C. Ten mismatch samples a corner at tt, ss and ff, trimmed at 27 C
with codes from -37 to +9, stayed within 0.55 mV from -40 to 125 C, and four
samples a corner trimmed against 12 mV of each sign in series (codes out to
-63) within 0.92 mV at 1.8 V and CM 1.0 V wherever the trim could reach
(run G, sections 5.3 and 5.5). The drift after trim grows with the code,
and parts that need a code near full scale at ss move by more than this.
A part trimmed at 1.8 V moves by up to 0.76 mV at full-scale code
when used at 1.62 or 1.98 V, against the project's 0.2 mV (section 5.5). The trim
logic, clocked by the tester, runs a successive-approximation search of the
code with the inputs shorted to the common mode, and shifts the code in and
out.

## 1. Figures and their runs

Every figure names where it comes from. Transistor figures come from
`signoff run signoff/docslice.toml` in the clean-clone `.ci/run` of commit
92a5dcb (run G), with the
preamp and the shunt cell simulated from their extracted layout
(capacitance) and the other blocks from their schematics. signoff marks
such mixed runs "on the schematic" in its table. Figures of the drawn core
alone come from `signoff run signoff/docslice_core.toml` in the same run.
Model figures come from the real-number model `model/docslice_model.sv` with
the tables `model/params/CORNER.txt`, which the model bench of run G refits
and checks. The three sign-off corners are:

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss | slow | 1.62 V | -40 C | high |
| ff | fast | 1.98 V | 125 C | low |

Benches that need other temperatures sweep them inside one run (trim at
27 C, then -40 and 125 C). Mismatch runs use fixed seeds. The corner
crossings (slow and cold, fast and hot at 1.62 and 1.98 V, slow and hot at
1.62 V with resistors high and low, resistors against transistors) are run
outside CI by `make crossings` and recorded in the design notes, section 3.
Every row held there on commit 9395d40; the slowest delay was 9.60 ns at
ff, 125 C, 1.98 V with the resistors and capacitors high. On this
revision's DAC only the lsb bench was run at the two crossings where it was
closest to its limits: step 0.318 mV at ss_res_low (limit 0.3 mV) and DR5
+3.41 % at ff_res_high (limit +-5 %); the other benches were not run at the
crossings.

## 2. Ports

The top cell `docslice` (`cells/docslice.spice`) has these ports.

| port | direction | range | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks, the DAC switches and the hd cells |
| inp, inn | analog in | CM 0.9 to 1.1 V | comparator inputs, source impedance about 1 kOhm |
| vcm | analog in | 0.9 to 1.1 V | common mode that the test switches short the inputs to |
| ibias | analog in | 10 uA into the pin | temperature-constant bias, the only current reference |
| test | digital in | 0 or vdd | 1: inputs shorted to vcm by the bootstrapped switches |
| clk | digital in | 0 or vdd, up to 20 MHz | tester clock, also the switches' charge pump |
| code6..code0 | digital in | 0 or vdd | trim code, sign (code6) and magnitude |
| out | digital out | 0 or vdd | 1 when v(inp) - v(inn) is above the trimmed offset |
| drvoff | digital out | 0 or vdd | 1 in test mode: input drivers must be released to 1 MOhm or more |

The trim logic `rtl/docslice_ctrl.sv` has these ports.

| port | direction | use |
|---|---|---|
| clk | in | tester clock |
| rst_n | in | asynchronous reset, active low: code +0, no search |
| test | in | 1 with a rising start: run the search; falling during a search ends it |
| start | in | rising edge: search (test = 1) or load the shifted-in code (test = 0) |
| sdi | in | serial code in, bit 6 first |
| comp | in | the comparator's out, through a two-flop synchroniser |
| code[6:0] | out | trim code to the comparator |
| sdo | out | serial code out, bit 6 first after done |
| done | out | the search has finished |

## 3. Operating conditions

The comparator is specified under the following conditions.

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| junction temperature | -40 to 125 C |
| input common mode | 0.9 to 1.1 V |
| bias current | 10 uA into ibias, constant in temperature |
| tester clock | up to 20 MHz; 20 clocks a decision (2 us at 10 MHz) |
| trim | once at 27 C, inputs shorted by test = 1 |

## 4. Characteristics

The table gives each row of the specification with its limit, the worst
figure over the corners and samples that the row names (the delay rows at
-40 and 125 C at every corner), where it occurred and what the figure comes
from.

| row | limit | worst | where | source |
|---|---|---|---|---|
| SAR code against the transistor-level optimum, tt, 4 samples | <= 1 LSB | 1 LSB | tt sample 1 | run G, extracted core |
| the same at every corner, 2 samples | <= 1 LSB | 1 LSB | tt sample 1 | run G, extracted core |
| wrong decisions and shifted-out codes, every corner | 0 | 0 | all | run G, extracted core |
| offset after trim at 27 C, tt, 4 samples | +-0.5 mV | 0.369 mV | tt sample 3 | run G, extracted core |
| trim reach up and down from the code centre | >= 20 mV | 23.44 / 23.46 mV | ff | run G, extracted core |
| steps of the wrong sign | 0 | 0 | all | run G, extracted core |
| each of the 127 steps | 0.3 to 0.9 mV | 0.369 to 0.483 mV | ff, ss | run G, extracted core |
| offset at -40 and 125 C after trim at 27 C, 10 samples | +-2 mV | 0.548 mV | ff sample 2 | run G, extracted core |
| stretch: the same within 1 mV | +-1 mV | 0.548 mV | ff sample 2 | run G, extracted core |
| offset shift over CM 0.9 to 1.1 V, full-scale code | <= 1.5 mV | 1.18 mV | ss | run G, extracted core |
| delay, 10 mV overdrive after 100 mV underdrive, every corner at -40 and 125 C | <= 10 ns | 8.96 ns | ff, 125 C | run G, extracted core |
| stretch: the same within 5 ns | <= 5 ns | 8.96 ns (missed) | ff, 125 C | run G, extracted core |
| supply current, full-scale code, 1.8 V, 27 C (largest of +-50 mV and the trip) | <= 220 uA | 163.6 uA | tt | run G, extracted core |
| tail-feedback loop gain, peak over frequency | <= -6 dB | -28.1 dB | ff | run G, extracted core |
| start-up failures, supply ramps of 1 and 100 us, test mode | 0 | 0 | all | run G, extracted core |
| closed-loop overshoot of the core's loops (docslice_core) | <= 10 % | 5.08 % | ss | run G, core alone, extracted |
| model against transistors, trimmed offset at -40, 0, 27, 85, 125 C, 12 mV of each sign in series and none, 3 samples | +-0.3 mV | 0.096 mV | tt sample 1 | run G, model and extracted core |
| outputs unknown after reset | 0 | 0 | | run G, RTL in Icarus |
| failures of the tester-mode bench around the model | 0 | 0 | | run G, RTL and model in Icarus |
| worst setup slack, slow and fast corners, 5 % derate | >= 0 ns | 35.30 ns | slow | run G, routed logic |
| worst hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.155 ns | fast | run G, routed logic |
| routing, antenna and DRC violations of the routed logic | 0 | 0 | | run G, routed logic |
| own row trim_supply: offset at 1.62 and 1.98 V less that at 1.8 V, codes +0, +-63, CM 0.9 and 1.1 V, -40, 27, 125 C | +-0.2 mV | 0.760 mV (missed) | ss, 125 C, CM 1.1 V, code +63 | run G, extracted core |
| own row drift_large_code: 12 mV of each sign in series, trimmed at 27 C, offset at -40 and 125 C, 4 samples | +-1 mV | -2.12 mV (missed: beyond the reach) | ff sample 1, +12 mV, 125 C | run G, extracted core |
| the same, cases within the trim's reach (46 of 48) | +-1 mV | 0.913 mV | ss sample 2, +12 mV, -40 C | run G, extracted core |

Every row of the specification is met; two of the project's own rows, on
the trim against the supply and on large codes, are not (section 5.5). The loads' loops are damped by
0.13 pF MOS capacitors from each preamp drain to vss and by a light follower
output (loads and stage-2 copies of half the gate area, short follower
sinks); the core bench's worst overshoot is 5.08 % at ss (section 6.2). The
delay after the underdrive is held within the row by two clamps that keep
stage 2's output short of its rails, so that its cascodes never enter
triode; the slowest case is code +63, CM 0.9 V, out falling, at ff and
125 C. The DAC's string is tied to S by MOS capacitors at its ends (12/12
at the top, 8/8 at the bottom): a one-sided input step moves S by half of
it within 3 ns, and with the first, smaller capacitors the string and the
trim gates lagged S by up to 26 mV, which at full-scale codes is a
differential shunt current that cost up to 2 ns of delay. The attempts
behind this circuit are in the design notes, sections 2.4 and 2.7.

The design review's own rows (`doc/design_review.rst`) are met in run G,
but for trim_supply and drift_large_code: residual input difference in test
mode 0.0094 mV (limit 0.2 mV), trim step at -40 and 125 C within +1.83 % of
27 C (limit +-5 %), stage-2 gain 859 (at least 400), DAC settling 755 ns at
ss (at most 1000 ns), feedback current within +1.69 % of the shunt cell's
(+-3 %), and at least 0.104 V of Vds - Vdsat on every biased device
(0.1 V).

## 5. Offset and trim

### 5.1 Untrimmed offset

The untrimmed offset, with the DAC at its code centre, has a sigma of
7.28 mV over ten mismatch samples at tt (run G, extracted core; 7.77 mV in
run F, whose samples drew from a DAC with four fewer devices), against
5.10 mV before the loads and stage 2's copies were given half their gate
area to damp the loads' loop. The trim reach of 23.4 mV at its narrowest
corner covers 3.2 sigma, so about one part in 700 would not trim to
within a step; the reach is to grow with the half-step search.

### 5.2 Trim transfer

The trim moves the offset down as the level index rises (level 64 is code
+0, level 63 code -0). Figure 1 shows the offset at each level from the
code centre, and each step, at every corner at the corner's own temperature
(run G's trim bench, extracted core).

![Trim transfer and step](plot_trim.png)

*Figure 1. Trim transfer and step, every corner (generated by doc/plots.py).*

The full code was swept against temperature with the model (`make
linearity`, -40 to 125 C in 5 C steps, every corner). Every step lies in
the specification's 0.3 to 0.9 mV at every temperature and corner, the
transfer is monotonic, and the reach is at least 23.1 mV each way; no case
failed. The table gives the extremes over temperature (tables of commit
92a5dcb).

| corner | smallest step | largest step | INL, end-point line | least reach up / down |
|---|---|---|---|---|
| tt | 0.411 mV | 0.427 mV | 0.17 LSB | 26.3 / 26.3 mV |
| ss | 0.451 mV | 0.472 mV | 0.22 LSB | 28.9 / 28.9 mV |
| ff | 0.362 mV | 0.374 mV | 0.14 LSB | 23.1 / 23.1 mV |

These are model figures of the nominal circuit; the transistor figures of
the same rows, at each corner's own temperature, are in section 4.

### 5.3 Offset over temperature

Each mismatch sample is trimmed at 27 C by the search's own rule, which
leaves the offset in [0, one step), and is then measured at -40 and 125 C
without a new trim. Figure 2 shows the ten samples at each corner (run G,
extracted core). The worst offset at the ends is 0.548 mV (ff sample 2),
within the 1 mV stretch row.

![Trimmed offset against temperature](plot_drift.png)

*Figure 2. Trimmed offset at -40, 27 and 125 C, ten samples a corner (generated
by doc/plots.py).*

### 5.4 The model against the transistors

The model predicts a sample's trimmed offset from its untrimmed offset at
the code centre at -40, 27 and 125 C, the code that the search found, the
sample's own step on each sign in four segments (codes 0 to 15, 15 to 31,
31 to 47 and 47 to 63, from its trip at codes +-15, +-31, +-47 and +-63
at 27 C) and its own step at -40 and 125 C over that at 27 C, with the
committed table of the same corner for the nominal transfer and the step's
temperature dependence (fitted through -40, 0, 27, 85 and 125 C); the
model bench's nominal run refits that table from the circuit and fails
when it has moved. Each sample is trimmed three times by the search's
rule: with the inputs shorted and with 12 mV of each sign in series, which
takes the codes out to -63, and the trimmed offset is compared at -40, 0,
27, 85 and 125 C (0 and 85 C lie between the temperatures that the model
takes). Figure 3 shows the model minus the transistors for four samples a
corner (run G): the worst difference is -0.096 mV (tt sample 1, 12 mV in
series, -40 C), over 180 values with codes from -63 to +30 (the four
samples' own offsets are all negative, so the positive codes stop at +30).
With the step measured over codes 0 to 15 alone, as before, the model
missed by 0.440 mV at code +41 (design notes, 1.30).

![Model minus transistors](plot_model.png)

*Figure 3. Model minus transistors, trimmed offset, four samples a corner,
each trimmed with 0, +12 and -12 mV in series (generated by doc/plots.py).*

### 5.5 The offset that a detector sees

A part is trimmed once, at the tester's 1.8 V, 27 C and its own common
mode, and then used anywhere in the ranges. What it then offers the
detector as offset is the sum of the terms below; each is the worst over
the corners, at code +0 and at full scale (run G, extracted core).

| term | code +0 | full-scale code | source |
|---|---|---|---|
| left by the search at 27 C, below one step | 0.48 mV | 0.48 mV | largest step, ss (trim bench) |
| the step's temperature dependence times the code | 0 | 0.56 mV | DR5 1.83 % (lsb bench, ss) x 63 x 0.483 mV: extrapolated from DR5, the nominal circuit's step averaged over the whole code at CM 1.0 V; a part at full-scale code at ss moves by more |
| the mismatch's own drift, 27 C to -40 or 125 C | 0.22 mV | 0.22 mV | untrimmed offset of the model bench's 12 samples |
| supply 1.62 or 1.98 V against 1.8 V | 0.08 mV | 0.76 mV | trimsupply bench (ss, 125 C, CM 1.1 V) |
| common mode 0.9 to 1.1 V | not run | 1.18 mV | cm bench (ss) |
| sum | 0.78 mV and the common mode's part | 3.20 mV | a lower bound at full-scale code, where the circuit's temperature term is larger than the row above gives |

So a detector that must hold its threshold over the whole supply, common
mode and temperature range, with a part that needed a full-scale code,
cannot set it below 3.2 mV plus its noise (not yet given); for such a
part the sum is a lower bound. The measured combinations are smaller than
the sum: the drift bench's thirty samples (codes -37 to +9) stay within
0.55 mV at -40 and 125 C, and the model bench's samples trimmed against
12 mV in series (codes to -63) within 0.92 mV, at 1.8 V and CM 1.0 V;
the search's residual and the drift add there, the supply and the common
mode do not. No bench of run G trims a part near full scale at ss.

Two of the project's rows on these terms are not met:

- trim_supply, at most 0.2 mV: 0.760 mV at ss, 125 C, CM 1.1 V, code +63,
  1.62 V against 1.8 V (1.178 mV with run F's circuit, `signoff sim` of the
  same bench). The string diode's
  sink is now cascoded; what is left is the string source near the edge of
  saturation at 1.62 V and CM 1.1 V (0.22 V across it) and the preamp's own
  output conductance (design notes, 2.9).
- drift_large_code, at most 1 mV: ff sample 1 with +12 mV in series needs
  25.6 mV of trim against the 23.4 mV that the code reaches at ff; the
  search stops at code -63 with 2.30 mV left, which reads -2.12 mV at
  125 C. The 46 cases within the reach lie within -0.32 and +0.92 mV.
  With the string current 10 % higher (an attempt, not landed) that case
  is trimmed within reach and reads 0.554 mV (design notes, 2.10).

## 6. Delay

### 6.1 Delay against overdrive

Figure 4 gives the delay from the input crossing the trip to out crossing
half the supply, after a 100 mV underdrive, for overdrives of 2 to 50 mV
(nominal circuit, 27 C, code +0, CM 1.0 V, run G's model bench, extracted
core). The delay falls from 12.0 to 17.5 ns at 2 mV to 3.3 to 4.7 ns at
50 mV; out rising is the slower edge below 20 mV. The damped loads no
longer peak, so a small overdrive takes longer than in the first layout
(5.9 to 8.3 ns at 2 mV), whose loads rang. The model's t_d = t0 + q /
overdrive, fitted to these points, follows them within 0.58 ns at tt,
0.67 ns at ss and 0.60 ns at ff; the model is slower at 2 and 50 mV and
faster at 5 and 10 mV.

The locked delay row (10 mV overdrive, every corner at -40 and 125 C, codes
+0 and +-63, CM 0.9 and 1.1 V) is met with 8.96 ns at ff and 125 C (run G,
extracted core). Its slowest case is code +63 with out falling; the table
gives the worst case at each corner and temperature end, in ns.

| corner | -40 C | 125 C |
|---|---|---|
| tt, 1.8 V | 8.32 | 8.82 |
| ss, 1.62 V, res and cap high | 8.91 | 8.93 |
| ff, 1.98 V, res and cap low | 8.05 | 8.96 |

The stretch row (5 ns) is missed at every corner and temperature end.

![Delay against overdrive](plot_delay.png)

*Figure 4. Delay against overdrive, rise and fall, each corner (generated by
doc/plots.py).*

### 6.2 The loads' loops

Each load is a PMOS diode whose connection runs through an NMOS follower,
so the loop through the drain D and the follower's output P has two poles.
Figure 5 gives its closed-loop step on the drawn core at ss: 0.4 uA stepped
into D1 with every loop closed and the inputs at the trip. D1 rises to
3.8 % above its final value at 2.5 ns (run G; the later extrema were not re-read in this run; `signoff run
signoff/docslice_core.toml`, extracted). The worst of the core bench over
D1, D2 and the sense node F, the three codes and both directions is 5.08 %,
at ss.

![Step response of a load's loop](plot_step.png)

*Figure 5. D1 after a 0.4 uA step, ss, code +0, drawn core (generated by
doc/step_plot.py).*

## 7. Supply current

The comparator draws at most 163.6 uA at 1.8 V, 27 C, tt, with the code at
full scale (run G). The supply bench takes the largest of three states: the
input 50 mV above the trip, 50 mV below it, and ramped slowly across it.
The largest is 50 mV above the trip, where o1 sits on its low clamp and the
clamp carries stage 2's imbalance; at the trip the comparator draws
141.7 uA. The margin to the 220 uA limit is 26 %. The string's cascode
bias takes 0.5 uA of it (design notes 2.9).

## 8. Trim logic

The search runs on the level index, keeps a trial bit while out is low, and
waits 20 clocks a decision, so comp is sampled 18 clocks after the code
changes. The model's worst settling time for a decision (DAC settling plus
the delay at half a step of overdrive) is 891.8 ns at ss (run G's tables),
against 900 ns at 20 MHz and 1800 ns at 10 MHz: at 20 MHz only 8 ns are
left, since the capacitor that ties the string's top to S (section 4)
lengthened the DAC's settling from 484 to 774 ns at ss (the model tables of
runs C and F; 774 ns in run G's), and a tester that
wants margin clocks the search at 10 MHz or less. The tester-mode bench (`make logic-bench`) runs the logic against
the model at each corner's table over 300 seeded cases a corner, with
temperatures from -40 to 125 C, a quarter of them at 20 MHz, and counts
every final code more than one step from the model's optimum, every
shift-out, load, reset, test-falling and start-held case that misbehaves,
and every decision with at least half a step of overdrive taken before the
model's out had settled. Decisions closer to the trip are counted but not
failed, since either outcome leaves the code within one step of the optimum.
Run F gave no failure.

The logic goes through the kit's stock OpenROAD flow (`make flow-bench`, on
sky130hd): 256 cells on a 76 x 76 um die, timed and repaired at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty in one session at a
50 ns clock with a 5 % derate. Run F gave 35.30 ns of setup slack and
0.155 ns of hold slack, with no routing, antenna or DRC violation.

## 9. Layout of the core

The preamp (3114 um2) and the shunt cell with its feedback mirror (1152
um2) are drawn by `layout/core.tcl` from the kit's device generators. The
input pair is common-centroid with dummies, the loads are drawn in halves
as A B B A, the shunt units and sense copies are interleaved as one array
whose met3 tracks give D1 and D2 the same coupling to S (5.26 fF each), and
the pair with the shunts and each follower sit in isolated p-wells over deep
n-well. Both cells have no DRC error,
match their schematics in LVS and are extracted with capacitance.

![Core layout](core_layout.png)

*Figure 6. Preamp (left) and shunt cell (right), generated by
layout/core_png.py.*

## 10. Comparison with a floating-gate trimmed OTA

"Enhancing Circuit Operation using Analog Floating Gates" (Patel,
Nimmalapudi, Stiegler, Marshall, Jarreau), section III.C, trims an OTA with
a pair of floating-gate shunt devices and the same tail-current feedback.
Its Table II, case 3, gives a 15 mV input offset trimmed to zero at 27 C that
moves to 0.23 mV at -40 C and 0.45 mV at 150 C, with a 10 uA tail and 18 uA
of feedback current; that is one sample on typical models. The table
compares it with docslice.

| quantity | floating-gate OTA, Table II case 3 | docslice |
|---|---|---|
| trim element | two floating gates, continuous | 7-bit resistor-string DAC on two shunt gates |
| offset left at 27 C | 0 (continuous trim) | [0, one step): 0.009 to 0.357 mV over 30 samples (run G) |
| offset at the temperature ends | 0.23 mV at -40 C, 0.45 mV at 150 C | at most 0.548 mV at -40 and 125 C |
| samples and corners | one 15 mV offset, typical | 30 mismatch samples over tt, ss and ff |
| tail and feedback current | 10 uA tail, 18 uA feedback | 24 uA pair, shunt current returned by the mirror |

The drift after trim is of the same size, over a range that stops at 125 C
rather than 150 C. docslice's figure includes the residual of a stepped
trim, which the floating gates do not have, and holds over mismatch samples
and process corners rather than one case. Its trim needs no high-voltage
programming and can be repeated through the serial port.
