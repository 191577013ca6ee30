# docslice design notes

Design failures met while building the whole circuit and closing its
corners, with their cause and fix, and each attempt at a limit that was
missed. Figures are from the
schematic (kind models) at the corner named, run by `signoff sim
signoff/docslice.toml BENCH --corner C` unless said otherwise.

## 1. Failures and fixes

### 1.1 Stage 2 without a bias for its NMOS cascode
The first stage-2 cut took its NMOS cascode bias from pb, which is not a
port of the cell, so the node floated and o1 sat at the supply. The nc diode
is now fed by a PMOS copy of the pc diode's current, inside the cell.

### 1.2 DC sweeps that did not converge
With both cascodes on o1, every point of a DC sweep of the input fell back
on dynamic gmin stepping (about 1700 Newton iterations a point, 3 s), so a
bisection or sweep per trim level would have taken over an hour a corner.
Removing the NMOS cascode alone brought a point to ~100 iterations. A
long-L NMOS mirror (12/6) in its place kept the stage-2 gain at 466 but put
~1.3 pF of gate on g7c, and the delay bench then gave 12-23 ns at every
corner against 2.5-4.4 ns before. The cascoded stage was restored. The DC
benches instead close a servo loop in the bench from o1 back to the
differential input (1 V/V), so each DC point sits at the trip point: one
sweep of the level index gives all 128 offsets (3.3 min at tt then; with the servo checks of R3.5, two more ops a level, about 6 min). A servo
taken from out (through the inverter and buffer, loop gain ~1e7) still fell
back on gmin stepping at every point.

### 1.3 Level-shifted diode loops at 41 deg of phase margin
The margins here were read on a Bode plot, which 2.3 shows to be no
stability result; the closed-loop figures are in 2.4.
The D-to-P bypass capacitors of the preamp loads were 2/2 MOS devices
(~34 fF); the lshift bench gave 41 deg for both load loops at tt. At 8/4
(~0.27 pF) it gives 68 deg at tt and 66 deg at ss. The sense diode's
bypass went from 1/1 to 4/2 for the same reason.

### 1.4 Sense diode out of saturation
The shunt cell's sense follower was 1/0.5 at 5 uA, twice the preamp
followers' current density, so F sat 0.05-0.2 V above D (1.52-1.67 V at
tt) and the sense PMOS had 0.13-0.28 V across it. The fed-back current was
then 1.14x the intended one at 27 C and 1.59x at 125 C, which held the
pair's gm up while the shunts' fell. The follower is now 4/0.5.

### 1.5 Offset shift over the common mode at ss (cm_shift, limit 1.5 mV)
From CM 0.9 to 1.1 V at ss -40 C both full-scale offsets moved towards
zero by the same amount, so the centre stayed and the trim gain fell (5.9 %
at ss, 3.6 % at tt, 2.4 % at ff). An op at code +63 at both common modes
split the fall in two. The pair's current rose 5 % (gm1 +4.6 %) as S rose
0.2 V, from the length modulation of the tail sink. The shunts' differential
current fell 3.3 %: the replica takes the Gr source's current less the
string's, so the source's 0.8 % fall and the string sink's 1.2 % rise made
2.6 % less replica current, and the shunt gates fell 3.3 mV against S.

| attempt | change | cm shift at ss |
|---|---|---|
| 1 | as first built (tail 78/4, Gr source 24/4, string sink 6/4) | 1.59 mV |
| 2 | Gr source 48/8 and string sink 12/8 | 1.76 mV, reverted |
| 3 | tail sink 156/8 | 1.17 mV, but the sink gave 30 uA, not 26 |
| 4 | tail sink as two 156/4 in series, to mirror the L=4 reference better | 1.53 mV, reverted |
| 5 | tail sink 134/8 (26 uA) | 1.41 mV, kept |

An L=8 sink mirrors the L=4 reference (bias cell) with a ratio 17 % higher
than W/L says, and with its own temperature dependence. The stiffer tail
also costs the trim step's tempco: the lsb bench at ss gave -6.3 / +7.3 %
with the 78/4 tail, -8.3 / +10.4 % with 156/8, -7.5 / +8.0 % with the
stack and -8.0 / +10.0 % with 134/8 (2.1). With the 78/4 tail the pair
current followed S over temperature and leaned against the rise of the
step. The 134/8 tail is kept, since it meets a locked row and the tempco
row is missed either way.


### 1.6 Function bench: wrong level in the tester
The tester turned the shifted-out code back into a level with the
level-to-code map, which is not its own inverse, so every window would have
loaded the wrong level. It now has a separate level_of().

### 1.7 Function bench: shifted-out code off by one bit
The adc_bridge on the clock had a band between its two thresholds, so some
edges passed through x, and Verilog counts 0 -> x -> 1 as two rising edges:
bit 6 was captured twice. The bridge now has one threshold (vdd/2) and the
tester counts only clean rising edges.

### 1.8 Function bench: run voided by the Icarus shim at ff
With a d_cosim delay of 100 ps, one of two ff runs stopped with "time
reversal ... in Icarus Shim VPI" at 17.7 us: d_cosim cut an accepted step
back to the event, and the cut step was shortened again, behind the time
that Icarus had reached. The shim cannot step back. With a delay of 1 ns
(a flop and its wire) both ff runs passed; this makes the error rarer, and
nothing rules it out.

### 1.9 Faults in the bench scripts
Each voided a run and was mended in the bench. The tail-feedback deck named
its files tian_v$lvl.txt, which ngspice reads as the variable lvl.txt; the
files are now tian_vL. The drift deck echoed a vector after `destroy all`
had removed it; the values are now kept in shell variables. The
temperature-check rows were refused because the one-device deck never uses
{vdd}; the rows now say why in their reason. A control variable named temp
clashes with `option temp`, and `<` or `>` inside `let` are read as
redirection, so the decks use other names and `lt`, `gt`.

### 1.10 Delay at ff after the tail change
After the tail sink went to 134/8 (1.5) the delay bench at ff went from
5.1 to 7.4 ns, over the plan's 7 ns schematic budget at that corner but
within the 10 ns row. The cause is not traced yet; the wider sink adds
drain capacitance on S, which the one-input step moves. With the followers in
their own p-wells (1.11) it fell to 5.5 ns on the schematic, and it is
7.4 ns at ff with the extracted core; the cause was not traced further.

### 1.11 Loads and sense PMOS in triode when hot
At ff 125 C 1.98 V the loads M3/M5 and the sense PMOS kept 0.18 V of Vsd
against 0.22 V of Vdsat: the followers sat in the substrate, and their body
effect lifted D, most at high supply. In triode the followers' threshold
mismatch reaches the input at the hot end alone, and the drift bench missed
its row at ff (-2.62 mV, sample 6 of 10). Each follower (xmf1, xmf2, xmff,
still nfet_01v8) now sits in its own isolated p-well tied to its source. The
drift bench then gave 0.75 mV at tt, 0.88 mV at ss and 0.75 mV at ff (worst
of 10 samples, before the DAC change of 2.1). The sat bench (own row
sat_margin, at least 0.1 V of Vds - Vdsat for every biased device at codes
+0 and +-63, CM 0.9 and 1.1 V, -40, 27 and 125 C) keeps the case: the loads
now keep 0.13 V at 125 C.

### 1.12 Tail feedback returning too much current
The PMOS mirror of the sense current (xmpf, xmpo, 1/0.5) ran at unlike Vsd,
0.44 V against 1.15 V at tt, and L = 0.5 gave it a large length
modulation. The fbratio bench (sinks' current against the shunt cell's
current into S) gave +4.0 to +7.8 % at tt after 1.11 (+7.8 to +26 % before
it). At 4/2 the same bench gives -0.8 to +1.2 % at tt, -1.4 to +0.7 % at ss
and -0.3 to +1.7 % at ff, over -40 to 125 C and codes +0 and +-63 (own row
fb_return, +-3 %). F now sits 0.07 to 0.14 V below D, which the copies'
L = 4 makes harmless.

### 1.13 Saturation margins found by the sat bench
The first run of the sat bench missed its row in stage 2 and the DAC:
- nc feed (a 0.5/1 PMOS copy of the pc diode): -0.21 V at ss 125 C, from
  its ~0.4 V of Vdsat. It is now a copy of its own PMOS diode at low density
  (8/2 at 5 uA).
- string source (a pb mirror into the top tap): 0.02 to 0.04 V at ss 125 C,
  CM 1.1 V. It is now a copy of a local diode at a third of pb's density
  (40/4 at 2 uA). That diode's nb sink at L=4 sat at ~1 V of drain against
  the reference diode's 0.6 V, and its current rose 2.2 % from 27 to 125 C:
  the trim step's tempco went to -2.9 / +7.6 % at tt. At L=8 the current
  fell 1.9 %; the sink is now 8/6, within 1 % from -40 to 125 C. The bias
  cell's pb branch then fed nothing and is removed (10 uA).
- M4/M6 at -40 C (0.09 V) against the pc diode's sink at ss -40 C (0.03 V):
  at 1.62 V the window between them was empty with the cascodes at L = 0.5.
  The cascodes went to 16/0.25, whose threshold is ~0.13 V lower, and the pc
  diode to 0.9/1. Stage-2 gain stays 1180 to 1550 (own row, >= 400).
- NMOS cascodes xmc7/xmc8 at 125 C (0.07 to 0.08 V): 6/0.5 in place of 4/0.5,
  and the nc diode at 0.55/4.
The row's worst is now 0.109 V (ss), 0.124 V (tt and ff).

### 1.14 Offset shift over the common mode after the DAC change
With the replica moved to the bottom of the string (2.1) the cm bench gave
1.97 mV at ss (limit 1.5). An op at code +63, CM 0.9 and 1.1 V, showed the
shunts' currents falling 4 % as S rose 0.2 V under a fixed D: their length
modulation at L = 2. The pair current rose 1 % and the string current fell
1 %. The shunt units, their sense copies and the replica units went from
0.5/2 to 1/4, and the string unit from l = 0.52 to 0.45 to bring the step
back to ~0.43 mV: 1.33 mV at ss.

### 1.15 Output inverter crowbar at the trip
A detector sits at its trip for long stretches, with o1 parked at the
inverter's threshold. The plain 1/0.15 : 2.5/0.15 inverter then drew about
48 uA at tt, and the supply bench, once it ramped the input slowly across the
trip, gave 190.6 uA at tt (159.6 uA at +-50 mV). The inverter is now starved
by a long device on each rail, with longer switches so that ob still crosses
the buf_2's threshold quickly: 160.8 uA at the trip at tt.

### 1.16 The offset servo and the starved inverter
The DC benches held o1 at vdd/2 with their offset servo. With the starved
inverter the digital trip lies where o1 is at the inverter's threshold (0.69
to 0.92 V), and the servo check of R3.5 voided drift sample 9 at ff, -40 C:
out stayed low 0.1 mV above the servo's offset. The servo now holds the
inverter's output ob at mid-supply, which is the buf_2's threshold; every
check then passed.

### 1.17 Whole-circuit DC sweeps of the level at gmin stepping
The model bench (`signoff sim` at tt, two samples, extracted core) first
swept all 128 levels of the whole comparator with the offset servo closed,
at three temperatures. Every point of such a sweep
fell back on dynamic gmin stepping, so one sweep took about 3 minutes and a
run of the bench 7.5 minutes (tt, two runs side by side). Sweeps with the
servo on P1 - P2 at loop gains of 10 to 1000, with the code bits stepped in
quarter levels, without the flip-flop or without the output buffer still
stepped gmin at most points; the DAC and its bias alone did not (plain
ngspice decks cut from the bench's own, 32 levels at tt 27 C, not kept). The bench
now takes the circuit's offset at sixteen levels a temperature and the DAC's
G1 - G2 at every level from the DAC alone, with S held where the whole
circuit puts it; a cubic from G1 - G2 to the offset, fitted at the sixteen
levels, reproduced the whole-circuit sweep of that first run within 1.3 uV
at every level (tt, 27 C, extracted core). A run now takes about 3 minutes.

### 1.18 DAC settling measured with a stale input waveform
The model bench's first DAC step gave 1317 ns at tt against 433 ns once
mended (`signoff sim`, tt, extracted core). Its transient ran after the delay transients, and `alter vinp dc`
does not undo an `alter @vinp[pwl]`: the input sat 50 mV below the trip,
with the pair fully steered. The input's PWL is now set flat at the common
mode before the DAC transient.

### 1.19 Test falling during a search
The first logic ended a search when test fell by putting the shift
register's code back on the DAC. Outside a search that register shifts sdi
on every clock, so the code put back was whatever the last seven sdi bits
were, not the trim in use. The logic now keeps the code that the DAC held
when the search started and puts that back, with done low.

### 1.20 A one-flop synchroniser the logic bench cannot see
A comp synchroniser cut to one flop samples comp one clock later, which
gives a decision more settling time, not less. The logic bench could catch
it only with cases in which out changes between the two sample edges, and
with the fitted tables such a case needs an overdrive below the model's
0.01 mV floor (the comparator's delay is 4 to 6 ns above 2 mV of overdrive,
and the DAC settles in 385 to 482 ns). The planted logic fault is therefore
the shift-out order reversed (sdo from bit 0), which the bench's shift-out
check counts in every case; the synchroniser's depth is checked by no bench.

### 1.21 Repeated values in values.csv
signoff's values.csv keeps one copy of a value that a bench prints twice in
one run, so the trim bench's 127 steps came out as 116 to 126 values a
corner. The trim bench now also prints the offset at each level from the
code centre, which falls strictly with the level, under its own stretch row
(trim_transfer), and the datasheet's plot takes the transfer and its steps
from that row. The model bench prints its figures to six decimals.

### 1.22 Parser holes in the model's table and sweep readers
The tests of the model's own code found three: the table reader kept the
last copy of a repeated key, read deviation_-1 as level 127 through Python's
negative index, and the linearity reader took nan and inf as values and
printed finite-looking figures. Each reader now refuses these, and the
three tests pass.

### 1.23 Delay bench: out's edge placed between points 4.5 ns apart
The delay bench ran one 4 us transient a case with a 5 ns largest step, and
its post script placed out's crossing of vdd/2 on the straight line between
the two points around it. After the input edge ngspice widened its step
while out was still flat, so out's edge fell between points up to 4.5 ns
apart, and the line put the crossing early. A probe of the slowest case of
attempt 21's extracted estimate (ff, code +63, out falling) with a 0.05 ns
step gave 12.5 ns where the bench gave 10.6 ns; on the built core (run A's
netlists, extracted core) the worst case at ff is 7.72 ns, not 7.40 ns. The
model bench's delay transients had the same 5 ns step, so its delay table
(q of 1.1 to 3.7 ns mV) was refitted (q of 4.3 to 6.4 ns mV). The bench now starts each
step from its operating point (rise and fall as two transients of 101 ns),
holds the step at 0.05 ns or less, and its post script refuses an edge
whose two points lie more than 0.1 ns apart (a test with 4 ns samples
shows it). Every delay figure before this revision, in 1.10 and in the
attempts of 2.4 up to 23, came from the old bench and is up to 2 ns low.

### 1.24 CI at the edge of its 30 minutes
With 201 ns transients for each edge, the clean-clone `.ci/run` took
29.9 minutes (commit 74cef10). The transients now end 100 ns after the
edge (the probes of 2.4 show every loop settled within about 30 ns of the
edge); the delay and model benches gave
the same figures to the last digit (the delay bench at every corner and the
model bench at ff, then the whole CI run on 06cadbf, 26.3 minutes, its
values.csv equal to run B's).

### 1.25 Supply bench: a guard that read a stale measurement
The supply bench voided a run whose out never rose on the slow ramp through
the trip by a `meas` of out's rising edge. A failed `meas` in ngspice keeps
the vector of the same name from the earlier analysis, so for the second
sign the guard read the first sign's edge and could not fire. The deck now
writes v(out) and v(vdd) of each sign's ramp, and supply_post.py voids the
run unless out crosses vdd/2 upward between 1 and 12 us for both signs;
its tests include a run whose second sign never rises.

### 1.26 The model's agreement row missed after the damped signal path
The first sign-off run of the damped circuit (commit 9448f13) missed
model_agreement by 4 uV: ss sample 1, untrimmed -12.4 mV and code -30, gave
0.304 mV of model minus transistors at -40 C (0.219 mV at 27 C). The model
took the nominal step, and this sample's own step lay 1.4 % below it, an
error that grows with the code. The model now takes each sample's own step
on each sign as a ratio to the nominal one (k- and k+ in
model/docslice_model.sv), which the model bench measures on the sample's
transfer at 27 C over the 15 levels on each side of the code centre; the
step's temperature dependence still comes from the corner's table. The same
sample then gives 0.120 mV, and the nine samples lie within -0.051 and
+0.120 mV (`signoff sim signoff/docslice.toml model`, commit c356e2e).

### 1.27 CI time with the delay at both temperature ends
With the delay rows at -40 and 125 C at every corner, the delay bench runs
nine times a sign-off (the sign-off corners' own temperatures stay for the
extra-transition row), and the first sign-off run of the damped circuit
(commit 9448f13) took 28.6 minutes for its benches on eight cores, 225
CPU-minutes in all (function 64, model 44, delay 35, trim 26). The damped
loops settle within 10 ns of an edge (2.6), so the delay and model benches
now end each edge's transient 59 ns after it rather than 99 ns; no corner,
sample or case was dropped, and the figures are the same to four decimals.
It saved little: each delay case spends about 20 s of its 40 s on the
bisection of its trip (15 operating points of the whole circuit), and the
transients are the rest. Run C (commit 2eb1a62) took 33.7 minutes for
`signoff run signoff/docslice.toml` (30.6 for the benches, 3.1 for the
planted faults), with a one-core run of the drawn core sharing the machine
for about 15 of them; the clean-clone `.ci/run` time is given in the README.
The clean-clone `.ci/run` of commit 35295f9 took 30.8 minutes, over the
30-minute aim. One attempt to shorten the delay bench failed: taking each
case's trip from the fixture's offset servo in one operating point, with
two points 0.1 mV either side and the servo open as a check, cut a run at
ff 125 C from about 3.7 to 1.7 minutes, but in the clean-clone run of that
commit (6315c6f) the check failed at ss 125 C, code -63, CM 1.1 V. The
servo moves inp and inn apart symmetrically, so the common mode of its
trip lies 13 mV from the one that the bench's steps use (inn held at CM),
and at that corner the offset's shift over those 13 mV exceeded 0.1 mV. The
bench is back to its bisection. A servo that moves inp alone would serve;
it, and the trim bench's 256 servo checks, are the levers left.

### 1.28 CI time: the function bench's windows, servo trips, one nominal model run
The function bench was the largest share of a sign-off (64 of about 225
CPU-minutes): each of its eight runs simulated 90 us, of which 75 us were
the three trip windows, each with two 8 us ramps of 4 mV (0.5 mV/us). The
windows now take 14 us each with 4 us ramps (1 mV/us), and the transient
ends at 58 us; the search, the shift-out and the code loads keep their clock
numbers (tb/function_tester.sv moves only WINDOW_GAP, 250 to 140 clocks).
The offset of a window is the mean of its up and down crossings, which
cancels the comparator's lag: up minus down grew from 0.14-0.16 mV to
0.26-0.28 mV, as a lag twice as fast should, and the means moved by
+0.002 to +0.008 mV. Same circuit (commit 9de55c8), tt, four samples,
`signoff sim ... function --corner tt`: the same levels and code errors,
offset_trimmed_mv 0.043-0.365 mV before and 0.044-0.370 mV after, and
35.2 against 20.9 CPU-minutes.

That alone did not bring CI within 30 minutes on this machine: the
clean-clone `.ci/run` of commit 2c92ad5 (run D) took 39.1 minutes, 33.7 for
the benches and 4.7 for the planted faults, with each run slower by about
half when all eight cores are busy. The runs' own times (from their folders,
all cores busy): function 63, model 52, delay 38, trim 32, startup 18,
drift 16, core 15, lsb 8 and cm 7 run-minutes. More changes followed:

- Delay bench: each case's trip is the fixture's offset servo with all of
  its output on inp (esvp at 1, esvn at 0), inn held at CM as the steps hold
  it, then two operating points with the servo open at 0.1 mV either side;
  the 15-step bisection stays as the fallback where the check fails. The
  servo once split its output evenly on inp and inn (commit 6315c6f) and
  so moved the common mode by half the offset, and its check failed at ss
  125 C, code -63, CM 1.1 V. On commit 2c92ad5's circuit at tt, ss and ff,
  both ends: every check passed and every delay is within 0.007 ns of the
  bisection's (`signoff sim ... delay --corner tt,ss,ff`, 24.2 CPU-minutes
  for the nine runs).
- lsb bench: the same, with the servo split evenly, which is what its
  bisection of the differential input did: three operating points a level
  and temperature in place of eighteen. Steps and DR5 ratios within 0.00001
  mV and 0.002 % of the bisection's at tt, ss and ff; the three runs took
  41 s against about 3 minutes. The planted string fault runs this bench at
  every corner after the rows, so it shortens the fault phase as well.
- Model bench: the nominal deck (48 servo points, ten delay transients, the
  DAC's settling) ran in each sample's run, three times at each corner. It
  now runs once a corner, in a nominal run that fits the table, prints the
  delay figures and fails when the refit moved the committed table; each
  sample's run compares the model with the committed table, which that
  nominal run holds to the circuit, against its transistors. The delay row
  (delay_overdrive, a stretch row for the datasheet) is now the nominal
  run's, and doc/plots.py reads it there. On commit 2c92ad5's circuit the
  figures are the same to the printed digit, 12 runs in 27.4 CPU-minutes.
- Function bench: the transient's largest step from 20 to 40 ns. The
  clock's edges, every 50 ns, and out's edges set their own steps, and the
  ramps are straight lines: on commit 5692383's circuit, at tt, ss and ff
  (four samples each), every window's offset moved by 0.003 mV or less
  (0.0022 mV at most, tt sample 2), the codes and code errors were the
  same, and a run took 5.7 CPU-minutes with all cores busy against 7.9.
- cm bench: the servo and its check, as in the lsb bench: the six shifts
  within 0.001 mV of the bisection's, 40 s against about 2.5 minutes for
  the three runs.
- Function bench again: the windows' code loads 25 clocks ahead of the ramps rather than 40
  (the DAC then has 1.7 us to settle against at most 0.76 us, DR7), window
  0 at 18.5 us and the windows 12 us apart: the transient ends at 52 us.
  At tt and ss (eight samples) every offset within 0.0006 mV of the 58 us
  timing, 5.1 CPU-minutes a run against 5.7.
- Operating points go straight to gmin stepping (`option noopiter`) in the
  trim, drift, delay, lsb and cm benches and the model bench's decks: the
  direct Newton start never converged on the whole circuit. A servo point
  and sixteen check points at ss took 15.3 s against 20.9 s and a 16-level servo sweep 13.2 s
  against 16.4 s, with the same results; the drift bench's 91 figures at
  tt, ss and ff and the trim bench's 768 are within 0.00005 mV of run E's
  (commit f60672b). Fewer gmin steps (`gminsteps=3`) were slower by ten
  times and put out on the wrong side at one point: not used.

One attempt failed: the trim bench's 256 check points as 128 two-point DC
sweeps of inp (so that the second point would start from the first) were
no faster, since most second points, which cross the trip, fell back on
gmin stepping as well; the bench keeps its operating points.

Run F, the clean-clone `.ci/run` of commit 9395d40, took 25.6 minutes: 23.5
for the benches, 1.3 for the planted faults, and both configurations ended
SIGNOFF PASS with 217 tests passed. The run before it (run E, commit
f60672b, without the last two changes) took 30.5 minutes. A clean-clone
run of commit 8e311d5 (run F's tree with model-bench tests and wording
added) took 28.6 minutes, 26.9 of them for the benches, with the same
figures: the time of one tree varies by about a tenth from run to run, so
the next revision's benches must stay well inside 30 minutes (the trim
bench's 256 check points and the model's delay transients are what is
left to shorten).

### 1.29 CI time with the trim against the supply and the large codes
The supply's row (trimsupply bench) and the large codes in the model bench
add simulations to a CI that was 25.6 to 28.6 minutes long (1.28). Every
open-loop servo check point falls back on true gmin stepping (2 to 4 s at
tt, up to 16 s at ss -40 C with the machine busy), and a DC sweep does not
continue from its previous point here: each point runs its own gmin
stepping. So the time goes with the number of points, and:

- trim bench: the servo is checked at 18 of the 128 levels (every eighth,
  the centre levels 63 and 64, and 127) rather than at all of them. The
  check exists for a servo that holds the wrong node (1.16), an error that
  shows at every level; the steps between checked levels are judged by the
  trim_step and trim_monotonic rows. At tt the bench took 6.7 minutes alone
  (13.2 minutes in the clean-clone run of commit 8e311d5, every core busy).
- trimsupply bench: two DC sweeps for each temperature and common mode
  (the supply and levels 0 and 127, then the supply at level 64), and the
  servo checked at three of the nine points (both supply ends at level
  127, 1.8 V at level 0): 3.4 minutes for the three corners (8.8
  CPU-minutes). The checks as DC sweeps of the supply, with the inputs on a
  quadratic through the three trips, took 90 % of the time of the same
  checks as operating points, and were not kept. A level of 63.5 read as 64
  (to put the three levels in one sweep) made every point of every sweep
  fall back on true gmin stepping, and was not kept either.
- delay bench: the row dr2_single_transition reads the delay row's runs at
  -40 and 125 C at every corner rather than runs at each corner's own
  temperature; tt at 27 C is no longer run, and the three runs that served
  only that row (about 8 CPU-minutes) are gone.
- The cascoded string sink's first bias (design notes 2.9) made every
  operating point fall back on true gmin stepping, which would have slowed
  every DC bench; it was replaced before any sign-off run.

Run G, the clean-clone `.ci/run` of commit 92a5dcb with the changes above
and the model bench's decks on KLU (1.30), took 30.2 minutes (rc 0,
docslice SIGNOFF OPEN on the two pending rows, docslice_core SIGNOFF PASS,
255 tests passed): the benches' run-time sum was 12479 s against 12634 s
in the clean-clone run of commit 8e311d5 (1.28), but the last runs to start ended later. The
runs' own times (from their folders, all cores busy): function 4057 s,
model 1488, startup 1282, drift 1064, trim 1040, delay 955, core 897,
trimsupply 568. KLU (`option klu`) then went into the function, trim,
drift and trimsupply benches. Against run G's own figures: function at tt,
samples 1 and 2, the same codes and offsets to the printed digit in 313 s
a run (about 500 s in run G); trim at tt and ss, every step within
0.000001 mV, 293 s a run; drift at tt, samples 1 to 3, within 0.000003 mV;
trimsupply at ss, within 0.00001 mV, in 116 s.

The clean-clone run of that tree (commit 571c201) took 28.7 minutes and
failed: the startup bench's run at ff ran out of its 10 minutes (it had
taken 535 s in run G). The startup bench now runs on KLU as well (at ss and
ff the same events, and every level within 0.1 mV of run G's, 300 s a run
with seven runs beside it) and has 20 minutes. The delay and core benches
stay on Sparse: they were not compared.

The clean-clone run of commit 58d88a9 took 31.3 minutes and failed again
on a time-out: the drawn core's configuration ran its core bench for 603 s
against 10 minutes. Its benches' run times summed to 13572 s against run
G's 12479 s although four benches had moved to KLU; the delay bench, which
did not change, took 1674 s against 955 s, so the machine ran slower in
that run, and the time of one tree varies by more than a quarter from run
to run here. The core bench now has 20 minutes in both configurations.
CI's time is not within 30 minutes with margin: KLU in the function bench
gave no measurable gain under full load, and the levers left are fewer
runs (the function bench's eight) or shorter transients.

### 1.30 The model at large codes and between its temperatures
The model's agreement row compared three samples a corner whose codes were
+1 to +4 and -35 to -4, at the three temperatures through which the model's
parabolas pass. The sample deck (benches/model_sample.sp) now trims each
sample three times by the search's rule, with the inputs shorted and with
12 mV of each sign in series, and compares the trimmed trip at the pins
(the series offset cancels) at -40, 0, 27, 85 and 125 C; the model still
takes the sample's untrimmed offset at -40, 27 and 125 C only. The model
as it stood missed (tt, four samples, on the circuit of that afternoon, the
runs' own points; `model/fit.py` reproduces them to 1 uV):

| model | worst model - transistors |
|---|---|
| as in run F: the sample's step over codes 0 to 15 on each sign, the nominal step's parabola in temperature | -0.440 mV (sample 3, -12 mV in series, code +41, -40 C) |
| and the nominal step fitted through five temperatures | -0.440 mV (the errors at 85 C halve) |
| and the sample's own step ratio at -40 and 125 C | -0.206 mV |
| and the sample's step over codes 15 to 31 (no temperature ratio) | -0.296 mV |
| all three | -0.063 mV |

On the landed DAC "all three" gave +0.368 mV for sample 1 at code -61: the
step measured out to code 31 did not hold to code 61. The model now scales
the nominal transfer by the sample's own step in four segments a sign
(codes 0 to 15, 15 to 31, 31 to 47, 47 to 63, from the trip at codes
+-15, +-31, +-47 and +-63 at 27 C), by the sample's ratio of the step at
-40 and 125 C to that at 27 C (codes 0 to 15), and fits the nominal step's
temperature dependence through five temperatures (step_tc1 to step_tc4).
The worst difference is then -0.096 mV (tt sample 1, +12 mV, -40 C) over
the 180 values of four samples at tt, ss and ff (`signoff sim
signoff/docslice.toml model --corner tt,ss,ff --samples 4`); codes reach
-63 to +30 (the four seeds' offsets are all negative, so the positive codes
stop at +16 to +30).

The decks run on KLU (`set solver = klu`): an operating point there takes
about half of Sparse's time to the same uV, and a sample's run with 120
operating points took 70 s against 64 s for the former deck's 40 (216 s on
Sparse). A deck that falls back on ngspice's transient operating point or
fails a servo check on KLU runs once more on Sparse; none did in the runs
above. The DAC deck (1.17), with the cascoded string sink, falls back on
gmin stepping at every level: about 50 s on Sparse, 4 to 26 s on KLU. The
DAC's settling time in the fitted table moves between 693 and 713 ns from
run to run on the same cells (the tail of the 127 -> 0 step crosses the
quarter-step band slowly), within the fit's 10 % tolerance.

## 2. Limits missed and their attempts

### 2.1 Trim step over temperature (DR5, own row, limit +-5 %)
LSB(T)/LSB(27 C) - 1 at -40 / 125 C from the lsb bench (offsets at levels 0
and 127):

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| 1 | as first built (sense follower 1/0.5) | -4.2 / -7.3 % | -5.6 / -3.2 % | -2.2 / -11.7 % |
| 2 | sense follower 4/0.5 (1.4) | -5.2 / +5.1 % | -6.3 / +7.3 % | -3.9 / +1.4 % |
| 3 | tail sink 134/8 (1.5), for the CM shift | -6.9 / +7.7 % | -8.0 / +10.0 % | -5.5 / +3.8 % |
| - | followers in their own p-wells (1.11), mirror 4/2 (1.12) | -7.5 / +12.1 % | -8.4 / +12.7 % | -6.3 / +10.7 % |
| 4a | replica at the bottom of the string, 8 units | +4.5 / -1.6 % | +3.3 / 0.0 % | +5.9 / -3.6 % |
| 4b | the same with 4 units | +3.5 / +1.5 % | +3.0 / +2.1 % | +4.2 / +0.1 % |
| 4c | 4b with 1/4 units and l = 0.45 string units (1.14) | +1.6 / +3.6 % | +1.2 / +3.8 % | +1.8 / +3.1 % |
| 4d | 4c with the string source of 1.13 (local diode, sink 8/6) | +1.9 / +1.4 % | +1.3 / +2.0 % | +2.3 / +0.8 % |

Attempts 1 to 3 are those of the first circuit. Attempt 4 works at the
cause. The step is ΔI/gm1 with ΔI = 4 k Vov_c d in the shunts (k = μCox W/2L,
d the gate step, Vov_c the shunts' overdrive at the code centre) and gm1 in
moderate inversion, falling nearly as 1/T. With the replica at the top tap
(Gr = the highest tap, string hung below) Vov_c = Vov_r - 63.5 delta, so
ΔI = 4 d (sqrt(k I_r) - 63.5 delta k): the second term falls with mobility
(T^-1.5) and is subtracted, so ΔI fell slower than T^-0.75 and the step
rose by 11 to 13 % at 125 C, with the string's +2.8 % on top. With the
replica at the bottom tap, carrying the whole string current,
Vov_c = Vov_r + 63.5 delta and the term adds: ΔI then falls about as fast
as gm1. Its weight is the ratio of 63.5 delta to the replica's overdrive,
set by the number of replica units: eight over-compensated (4a), four
(4b to 4d) leave a small bow with both ends above 27 C. The drift bench then
gave at most 0.48 mV over 10 samples at each corner (4d, extracted core).

### 2.2 Headroom of the loads at ff 125 C
Closed by 1.11: the loads keep 0.13 V of Vds - Vdsat at 125 C at every
corner (sat bench).

### 2.3 Phase margin of the sense loop
The lshift bench read each level-shifted loop's margin from a Bode plot of
the opened loop. With the sense diode's loop opened, F is high-impedance and
the rest of the circuit still closes the tail-feedback loop, so the opened
loop is itself regenerative and its Bode margin proves nothing. The bench is
replaced by the core bench, which steps a small current into D1, D2 and F
with every loop closed and reads the overshoot (locked row
core_loop_overshoot for the drawn core, own row on the schematic).

### 2.4 Closed-loop overshoot of the level-shifted loads (core bench, limit 10 %)
The core bench steps 0.4 uA into D1 and D2, and the sense copies' current
into F, with every loop closed and the inputs at the trip. As built, the
D-to-P bypass capacitors (8/4) gave 44.6 to 50.8 % on D1 and D2 and the
F-to-PF bypass 32 to 38 % on F, at every corner and code. A hand model of
the loop, with C_D and C_P the capacitances of D and P to ground, b the
bypass, gm3 the load and a the follower, gives the current-to-voltage
response

    Z(s) = (a + s(b + C_P)) / (s^2 (C_D (b + C_P) + b C_P) + s (C_D a + gm3 b) + gm3 a)

which is first order when C_P is zero and overshoots through the bypass's
zero a/(b + C_P) when it is not; C_P is the gates of M3 and of stage 2's
M4/M6. The sense loop's capacitor moved from F-to-PF to F-to-vss: F then
settles with no overshoot (0.03 %), and the delay is unchanged. For D1 and
D2 every damped version tried missed the delay row at ff, in its slowest case
(code +63, out falling). Figures at ff on the
schematic, core bench worst and delay bench worst (limit 10 ns):

| attempt | change | overshoot | delay |
|---|---|---|---|
| as built | D-to-P bypass 8/4, F-to-PF bypass 4/2 | 45.9 % | 5.5 ns |
| 1 | both capacitors to vss (8/4, 4/2) | 2.1 % (6.5 % at ss) | 14.2 ns |
| 2 | 4/4 to vss and 4/4 D-to-P | 19.9 % | 9.0 ns |
| 3 | 4/4 to vss, followers 8/0.5 at 20 uA | 4.6 % | 12.1 ns |
| 4 | 3 with a 2/4 D-to-P bypass | 8.2 % | 12.3 ns |
| 5 | loads and stage-2 copies at half width, 3/4 to vss | 5.9 % | 11.8 ns |
| 6 | 5 with 4/4 to vss, 4/4 D-to-P, follower sinks 15/2 | 1.0 % | 13.7 ns |
| 7 | 2 with followers at 20 uA | 5.8 % | 11.8 ns |
| 8 | 8 uA bleed sources into D, loads 4/0.5, no capacitor | 29.6 % | 11.4 ns |
| 9 | 8 with 2/4 to vss | 3.4 % | 11.6 ns |
| 10 | separate followers for M3 (5 uA) and for stage 2 (8 uA), with 8 | 13.4 % | 12.8 ns |
| 11 | separate followers, M3's at 10 uA, stage 2's at 5 uA with the bypass | 23.3 % | 16.1 ns |
| 12 | 11 with M3's follower at 15 uA | 17.7 % | 17.0 ns |
| 13 | as built with a D-to-P bypass of 16/8 (~1.1 pF) | 27.5 % | 8.0 ns |
| 14 | as built with a D-to-P bypass of 24/10 (~2 pF) | 23.6 % | 11.9 ns |
| 15 | 1 with a 4 uA sink on each D (loads 10/0.5 at 20 uA) | 5.9 % | 13.2 ns |
| 16 | 2 with the same sinks | 24.4 % | 9.3 ns |

A step of the core bench at ss (D1, level 64) shows the mechanism: D rises to
about 1.5 times its final value within 2 ns and then settles with a decaying
ring. The extrema of v - v_final, as a fraction of the step, are +49.0 % at
2.1 ns, -5.1 % at 6.4 ns, +0.5 % at 11.2 ns and -1.1 % at 15.6 ns after
the edge (schematic, ss -40 C, local run on 39afeb1); on the extracted core
they are +46.7 %, -5.7 %, +0.8 % and -1.1 %. Successive extrema fall by
about 0.1 to 0.14 a half period of about 9 ns, so the loop is a pole pair
with a damping ratio near 0.5 under a feedforward zero that lifts the first
peak (2.5). The bypass and C_P divide D's
step onto P at once (b / (b + C_P)), and the follower completes P's move
later, so the overshoot is about C_P / b. The MOS bypass also puts its
channel's junction (about 10 um2 and 72 um of edge in the layout) on P, so a
larger MOS capacitor raises C_P with b (13, 14). Later attempts use the
kit's MIM capacitor (sky130_fd_pr__cap_mim_m3_1, about 2 fF/um2), whose
plates carry little to the substrate. The extracted estimates replace the
two MOS capacitors in the extracted preamp by MIM capacitors from D to P,
with 0.025 fF/um2 from D to vss for the met3 plate; they are not a drawn
layout. Worst overshoot (core bench) and worst delay (delay bench) over the
corners run:

| attempt | change | netlist | overshoot | delay |
|---|---|---|---|---|
| 17 | as built with about 10 kOhm (res_high_po 0.35/10) in series with each MOS bypass | schematic, ss | 68.9 % | |
| 18 | MIM bypass 22 x 22 um (1.0 pF) | schematic, ss / ff | 13.7 % | 8.9 ns |
| 19 | MIM bypass 27 x 27 um (1.46 pF) | schematic, ss / ff | 9.8 % | 8.9 ns |
| 20 | MIM bypass 32 x 32 um (2.05 pF) | schematic, three corners | 7.4 % | 9.2 ns (tt) |
| 21 | 19 and 20 on the extracted core (estimate, see above) | extracted, three corners | 7.9 / 5.9 % | 10.5 / 10.6 ns (ff) |
| 22 | stage 2 fed by its own followers (2/0.5 at 5 uA), the load loop's MIM 20 x 20 um (0.8 pF) | schematic, ss ff / ff tt | 9.7 % | 8.5 ns |
| 23 | 22 with a 14 x 14 um MIM (0.4 pF) | schematic, ss ff / ff tt | 16.4 % | 7.8 ns |

The MIM bypass meets the overshoot row, but the delay then grows with b
and misses 10 ns at ff once the core's parasitics are added (21): the slow case
is still code +63 with out falling. Taking stage 2's gates off P (22, 23)
lowers C_P to about 80 fF. The delay figures of attempts 1 to 23 come from
the delay bench before its time-step fault was found (1.23) and are up to
2 ns low: a probe of attempt 21's slowest case with a 0.05 ns step gave
12.5 ns, not 10.6 ns.

Attempts 24 to 35 use the mended delay bench (worst of its twelve cases at
ff, 125 C, 1.98 V, the corner where every version was slowest) and the core
bench at ss; schematic cells unless said. The runs are local `signoff sim`
runs of variant netlists, not committed. On this bench the built core gives
6.76 ns on the schematic and 7.71 ns with the core extracted.

| attempt | change | overshoot | delay | other rows |
|---|---|---|---|---|
| 24 | the 8/4 MOS capacitors from D to vss (no D-to-P bypass), stage 2 as built | 6.2 % (5.4 % extracted, drawn, DRC and LVS clean) | 15.5 ns | |
| 25 | 24, stage-2 cascodes at half width (xmc4/6 8/0.25, xmc7/8 3/0.5) | | 11.6 ns | |
| 26 | 24, cascodes 4/0.25 and 1.5/0.5, M7/M8 4/0.5 | | 9.0 ns | sat margin -0.001 V (xm4a, ss -40 C), 0.008 V (xm7, ff -40 C) |
| 27 | 24, copies at 2.5 times the load (M4/M6 8 + 8 + 4 /0.5), cascodes as 26, M7/M8 5/0.5 | | 7.9 ns | sat margin -0.026 V (xm4a, ss -40 C; xm7, ff 125 C); stage-2 gain 46 at ss; supply 168 uA, over the 165 uA target |
| 28 | 27 with PMOS cascodes 8/0.25 and the cascode bias diodes scaled to the new densities (xmpb 0.42/1.1, 0.42/0.8 or 0.5/0.8; xmnb 0.42/7.4) | | 11.3 ns (NMOS cascodes 6/0.5) | sat margin at best 0.074 V (xmpb 0.5/0.8): xmpn and xm4a share about 0.16 V; xmc7 -0.17 V with xmnb scaled |
| 29 | 24, 2.5 times, PMOS cascodes as built, NMOS cascodes 1.5/0.5, M7/M8 5/0.5 | | 8.1 ns (9.4 ns with the core of 24 extracted) | sat margin -0.039 V (xm7, ff 125 C); stage-2 gain 122 at ss |
| 30 | 29 with NMOS cascodes 1.5/0.15 or 2/0.25 | | 8.6 / 8.8 ns | stage-2 gain 124 / 332 at ss; sat margin 0.04 V |
| 31 | 29 with NMOS cascodes 2/0.5 or 1.5/0.5, M7/M8 6 or 8/0.5, xmnb 0.5/4 or 0.45/4 | | 8.9 / 8.7 ns | sat margin 0.036 V (xm7, ff -40 C) |
| 32 | 24 with 0.5 pF MOS capacitors on the cascode bias nodes pc and nc | | 15.0 ns | |
| 33 | followers at 20 uA (8/0.5, sinks 60/4), 4/4 from D to vss | 13.2 % | 13.3 ns | |
| 34 | stage 2 on its own followers from D (4/0.5 at 10 uA, own wells), M7/M8 4/0.5, 4/4 from D to vss | 10.0 % | 12.4 ns | |
| 35 | 34 with 6/4 from D to vss | 3.5 % | 13.8 ns | |

A probe of each slowest case (code +63, out falling, ff) shows where the
time goes. In the built core P1 - P2 crosses zero 2.4 ns after the input
and then overshoots to +25 mV, three times its final value, for about 3 ns:
the underdamped loads drive stage 2 hard, and out falls at 7.7 ns. Once the
loads are damped (24, 34), P (or stage 2's own follower outputs) settles at
its final +7 mV about 4 ns after the input, and stage 2 then needs 6 to 10 ns more: o1
starts at its low rail (0.06 V), where xmc8 and M8 are in triode with a8 at
0.05 V, and about K gm1 x 7 mV = 3 uA must lift o1 to the inverter's
threshold (0.92 V at ff, 1.98 V) and restore the channel charge of xmc8 and
M8 as a8 rises to 0.45 V. Stage 2 gets faster with smaller NMOS cascodes and
mirror (25 to 31) or more current (27), but those versions miss the
saturation row (at least 0.1 V) or DR6 (gain at least 400), or the supply
target of 165 uA (25 % under the locked 220 uA) once combined with extra
followers. No version up to 35 met both the overshoot and the delay rows
with every other row held, and the circuit of that revision kept the D-to-P
MOS bypass (attempt "as built"), with the core rows (49.1 % at ss on the
extracted core) open in the pending list. Keeping the starved load above
6 uA (15, 16) did not speed up the slow case; the probes above give its
cause under damping.

Attempts 36 to 40 follow the analysis of 2.5: a lighter P against D, stage
2 taken off the loads' gates, and stage 2's recovery from its rail. They are
local ngspice runs of variant netlists (build/x, not committed), schematic
cells with nominal devices, at the worst case of each bench: the core bench's
D1 step at level 64 (ss -40 C unless said) and the delay bench's edges at
ss 125 C 1.62 V with res and cap high. "out falls" is code +63, CM 0.9 V,
o1 rising from its low rail, the slowest case of every version. On the same
decks the built circuit gives 49.0 % and 7.54 ns (out falls) and 5.31 ns
(out rises, code -63).

| attempt | change from the built circuit | overshoot | delay, out falls / rises |
|---|---|---|---|
| 36 | no bypass; stage 2 fed from D1, D2 by an NMOS pair (8/0.5, 20 uA) on 30 kOhm res_high_po loads, folded into the cascodes and mirror, PMOS sources 20/1 (21 uA) | 61.9 % | 12.55 / 7.33 ns |
| 36b | 36 with PMOS sources 32/1 (33 uA) | | 10.54 / 6.20 ns |
| 37 | no bypass; loads and stage-2 copies 4/0.5 (copies 2 x 4/0.5); followers 4/0.5 or 8/0.5 on sinks 16/1, 24/1 or 40/2 | 75.4 / 56.3 / 61.2 % (51 to 66 % at ff 125 C) | not run |
| 38 | no bypass; loads 2/0.5; stage 2 on its own followers from D (4/0.5 on 16/1 sinks, own wells), a PMOS source-coupled pair 24/0.5 with an 80/2 tail (43 uA) into the cascoded NMOS mirror, the PMOS cascodes and their bias removed | 34.5 % (28.7 % ff 125 C, 30.3 % tt) | 13.08 / 4.18 ns |
| 39 | 38 with 25 fF from each D to vss | 11.3 % (6.0 % ff 125 C) | 13.59 / 4.90 ns |
| 40 | 39 with 50 fF from each D to its stage-2 follower's output, an NMOS clamp (1/0.5, gate on nc) that holds o1 above nc - Vt, and the output inverter's limiters biased from nb and pdn (2.3 uA at tt) | 16.8 % first peak; later extrema of +17 % and -25 % as out switches | 6.55 / 3.83 ns |

Attempt 37 found how the loop answers each node (followers 8/0.5, sinks
24/1; extrema +56.2 % at 0.72 ns, -18.0 % at 1.62 ns, +7.1 % at 2.52 ns,
so zeta is about 0.34 and the period 1.8 ns). Adding 20 fF to P1 raised the
first peak to 68.8 %, 20 fF from D1 to P1 lowered it to 50.8 %, and 20 fF
from D1 to vss lowered it to 29.2 %. Without the bypass and with stage 2 off
P, C_D (about 26 fF) is the smaller capacitance, and the loop's crossover
gm3 / C_D lies near 5.5e9 rad/s, above the follower's pole. A little
capacitance on D damps the loop (39) where the built circuit's 270 fF MOS
capacitors (attempt 24) had also slowed D's recovery from the underdrive.

Stage 2 sets the delay once the loads are damped. A probe of attempt 39's
slowest case shows the stage-2 followers slewing at 10 uA into their 70 fF
(Q1 - Q2 crosses zero 1.2 ns after D1 - D2) and then o1 climbing from
0.01 V at about 0.07 V/ns with xmc8 and M8 in triode: about 4.5 uA into an
effective 64 fF, o1's own 28 fF plus the channel charge of the two triode
devices. Attempt 40 removes both terms with a feedforward capacitor outside
the loads' loop and a clamp that keeps the NMOS cascode near saturation,
and reaches 6.55 ns, but its core bench shows the cost of the feedforward
capacitor: the bench's 0.4 uA step moves the input-referred trip by about
2 mV, out switches during the step, and o1's swing kicks D through the
stage-2 pair and the new capacitor. Taken one at a time on attempt 39, the
clamp alone brought the slowest case from 13.59 to 8.13 ns, the
feedforward capacitor alone to 13.03 ns and the biased inverter alone to
12.39 ns: the clamp is the lever, and it needs no change to the loads'
loop.

Attempts 41 to 46 therefore keep the built stage 2 on P and add the clamp
(an NMOS from vdd to o1, 1/0.5, gate on the cascode bias nc), with damping
capacitors from D to vss in place of the bypass. Same decks and cases as
above; the overshoot is that of the up and the down step.

| attempt | change from the built circuit | overshoot, ss -40 C (tt, ff 125 C) | delay, out falls / rises, ss 125 C; ff 125 C |
|---|---|---|---|
| 41 | attempt 24 (8/4 from D to vss), the clamp, the inverter's limiters biased from nb and pdn | 13.9 / 5.4 % | 8.62 / 7.66 ns; 9.24 / 8.20 ns |
| 42 | follower sinks 16/1, 4/4 from D to vss, the clamp, the biased limiters | 28.8 / 18.1 % (26.2 %, 21.8 %) | 5.97 / 5.23 ns; 6.13 / 5.70 ns |
| 42b | 42 with the inverter as built | 17.3 / 17.8 % (12.1 %, 7.6 %) | 6.84 / 6.57 ns; 6.76 / 6.13 ns |
| 43 | 42b with 6/4 capacitors and only the NMOS limiter biased from nb | 25.0 / 7.9 % (25.2 %, 20.9 %) | 7.48 / 7.95 ns; 7.56 / 7.78 ns |
| 44 | 42b with 6/4 capacitors | 7.2 / 7.6 % (3.5 %, 1.2 %) | 8.45 / 7.99 ns; 8.62 / 7.62 ns |
| 44b | 44 with 8/4, with sinks 30/4 and 6/4, with a 2/0.5 clamp | 2.8 %; 11.6 %; 7.6 % | 10.16 ns; 7.89 ns; 7.96 ns (ss 125 C, out falls) |
| 45 | 44 with the inverter's rail limiters at half their length (0.42/1, 0.42/2) | 7.2 / 7.6 % (3.5 %, 1.2 %) | 8.11 / 7.40 ns; 8.38 / 7.34 ns |
| 46 | 45 with loads and stage-2 copies 5.6/0.35 (the W/L of 8/0.5 on half the area) and 4/4 capacitors | 4.6 / 5.2 % (2.0 %, 0.5 %) | 7.38 / 6.43 ns; 7.48 / 6.29 ns |
| 46b | 46 with 5/4, 3/4 capacitors; 46 with the loads 8/0.5, sinks 10/1 and 5/4 | 2.7 %; 10.3 %; 20.4 % | 8.17, 6.65, 6.82 ns (ss 125 C, out falls) |

The second peak of 42 and 43 came when out switched: a limiter gated from
nb is 15/4, and in triode its gate couples ob's swing into nb, which is the
gate of every sink of the comparator. The limiters keep their gates on the
rails. Less follower current (46b, sinks 10/1) moves the follower's pole
down, and more sink drain (44b, 30/4) adds to C_P; both raise the
overshoot. Two more changes made attempt 46 the circuit built in this revision. On the
signoff benches (schematic) its loads kept only 0.073 V of Vds - Vdsat at
125 C (sat bench, ff), against the 0.1 V of the saturation row: the 16/1
sinks give the followers 12 uA, and the margin is about |Vt3| - Vgs_f.
Followers of 8/0.5 (attempt 47) lower Vgs_f by 50 mV and give 0.12 V or more,
with 3.7 / 4.4 % at ss and the same delays. The delay bench's slowest case
then turned out to be out rising at code +63 (9.25 ns at ss 125 C on the
schematic, before the followers' change): o1 falls from its high rail with
the PMOS cascode xmc6 in triode. A second clamp (attempt 48), a PMOS from o1
to vss with its gate on pc and its own n-well on o1, holds o1 below
pc + |Vt| and brought that case from 8.70 to 7.74 ns at ss 125 C and from
8.40 to 7.40 ns at ff 125 C (quick decks). In the built circuit the damping
capacitors' 0.13 pF settle the loop, the lighter P (half the gate area of
the loads and copies, half the sink's drain) keeps that capacitance small
enough for D's recovery, and the two clamps take the triode recovery out of
stage 2. Its figures on the sign-off benches, with the preamp drawn and
extracted, are in 2.6.

### 2.5 The loads' loop and the delay budget, by hand
The load M3 is a diode through the follower: D (capacitance C_D to ground)
carries the pair's current against gm3 times P, and P (C_P) follows D
through the follower's gm_f. With the D-to-P bypass b,

    Z(s) = v_D / i = (gm_f + s (b + C_P)) /
           (s^2 (C_D (b + C_P) + b C_P) + s (C_D gm_f + gm3 b) + gm3 gm_f)

and without it the loop has the crossover w_D = gm3 / C_D and the second
pole p_P = gm_f / C_P, a damping of 0.5 sqrt(p_P / w_D) and a zero at p_P.
With the zero, the current step's overshoot is 30 % at p_P / w_D = 1, 14.5 %
at 1.5, 6.7 % at 2 and 0.6 % at 3 (the normalized Z stepped numerically), so
10 % needs p_P near 1.8 w_D rather than the 1.4 w_D of a plain pole pair.

Each capacitance below is read from the operating point of the whole
comparator at its trip (code +0, CM 1.0 V, nominal devices; BSIM4's cgg of
the gates and the junctions' capbd), plus the wiring of the extracted
preamp (13.5 fF on P1, 15.6 fF on D1). C_P is M3's gate, stage 2's two
copies (M4a, M4b), the follower sink's drain, the follower's body junction
and wiring; C_D is M3's drain, the pair's two drains, the four shunt drains,
a third of the follower's gate (the rest is carried by its source) and
wiring.

| corner | gm3 | gm_f | C_P (M3 + M4 + sink + other) | C_D | w_D | p_P | p_P / w_D | zeta, no bypass | overshoot, no bypass / with b |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 167 uS | 157 uS | 92 fF (21 + 42 + 15 + 15) | 31 fF | 5.4e9 | 1.7e9 | 0.31 | 0.28 | 104 / 34 % |
| ss -40 C 1.62 V | 196 uS | 176 uS | 100 fF (22 + 44 + 19 + 15) | 33 fF | 6.0e9 | 1.8e9 | 0.29 | 0.27 | 110 / 34 % |
| ss 125 C 1.62 V | 137 uS | 130 uS | 92 fF (20 + 39 + 18 + 16) | 33 fF | 4.2e9 | 1.4e9 | 0.34 | 0.29 | 97 / 34 % |
| ff 125 C 1.98 V | 138 uS | 134 uS | 85 fF (20 + 39 + 11 + 15) | 29 fF | 4.7e9 | 1.6e9 | 0.33 | 0.29 | 99 / 34 % |

The core bench gives 143 % without the bypass (T4 of the design review, ss)
and 42 to 49 % with it, so the hand model is low by about a third (it leaves
out M3's gate-drain and the follower's gate-source capacitance between D and
P), but it ranks the terms. Damping the loop without the bypass needs
p_P / w_D to grow about six times: C_P has to lose stage 2's copies (42 fF)
and most of the sink's drain, and w_D has to fall by capacitance on D or a
smaller gm3. With the bypass, the closed loop is a pole pair with zeta near
0.7 under a zero at gm_f / (b + C_P), about 5e8 rad/s, well below the pair's
1e9 rad/s: the first peak comes from that zero and is about C_P / b.

The delay budget of the built circuit, from a probe of the slowest case at
ss 125 C 1.62 V (schematic, code +63, CM 0.9 V, out falling): D1 - D2
crosses zero 0.95 ns after the input, P1 - P2 1.75 ns after it, o1 reaches
the inverter's threshold (0.76 V) at 5.70 ns and out crosses vdd/2 at
7.54 ns. Stage 2 takes 3.95 ns and the starved inverter 1.84 ns. Stage 2's
current per mV is the copies' gm times P1 - P2: 278 uS (M4a and M4b at
ss 125 C) times 7 mV once the loads settle, about 2 uA into o1 and the
triode channel charge of xmc8 and M8, which takes 6 to 10 ns; the underdamped
loads lift P1 - P2 to about 25 mV for 3 ns and so carry stage 2 through in
4 ns. A damped preamp therefore needs stage 2 to gain about three times in
current per mV or to lose most of its swing and triode charge, and the
inverter's limiters (0.87 uA at ss 125 C) are the third term.

### 2.6 The damped signal path in the sign-off runs
Run C (`signoff run` of both configurations on commit 2eb1a62, the preamp
and shunt cell extracted) gives, against the built circuit of run B:

| figure | run B (bypass) | run C (damped) |
|---|---|---|
| core_loop_overshoot, drawn core | 49.1 % at ss | 5.19 % at ss |
| D1 step at ss, level 64, extrema | +46.7 % at 2.5 ns, -5.7 % at 7.5 ns | +3.80 % at 2.5 ns, +0.16 % at 9.7 ns, -0.40 % at 22.1 ns |
| delay, worst | 7.71 ns at ff (corner temperatures only) | 9.20 ns at ff 125 C (every corner at -40 and 125 C) |
| delay at ss 125 C 1.62 V | 8.65 ns (design review, R5.3) | 8.82 ns |
| delay after the model bench's 2 mV overdrive | 5.9 to 8.3 ns | 12.5 to 17.8 ns |
| supply current, tt, largest state | 149.8 uA | 161.4 uA (+50 mV above the trip) |
| stage-2 gain (DR6) | 1108 | 862 |
| saturation margin | 0.109 V | 0.108 V |
| untrimmed offset sigma, tt | 5.10 mV | 7.71 mV |
| drift, 10 samples a corner | 0.411 mV | 0.539 mV |
| model minus transistors | -0.165 mV | 0.120 mV |

The delay row is met at every corner and temperature end with 0.8 ns to
spare, and the stretch row (5 ns) is missed everywhere: a 10 mV overdrive
leaves stage 2 a few uA, and o1 still has to swing from its clamp to the
inverter's threshold, 0.3 to 0.5 V. The largest supply current rose by
12 uA and now comes with the input 50 mV above the trip: there o1 rests on
the low clamp, which then carries stage 2's imbalance current. The current buys the
delay row (the clamps took 5 ns off the slowest case, 2.4) and stays within
the 165 uA target. The untrimmed sigma rose because the loads and stage 2's
copies now have half the gate area (5.6/0.35 against 8/0.5): the trim reach
of 22.3 mV at ff now covers 2.9 sigma instead of 4.4, which the half-step
search's larger step is to restore. The smaller gain at low overdrive is
the cost of the damping: the first layout's loads rang and lifted P1 - P2 to
three times its final value, which carried small overdrives through.

### 2.7 The trim gates against a step of S, by hand
The delay at the ff_res_high crossing (ff, 1.98 V, res and cap high) missed
10 ns (10.76 ns at -40 C, code +63, CM 1.1 V, out falling; section 3). A
local deck of that case (the bench's own header and extracted core, one
transient of 300 ns) shows where the time goes:

- The preamp's DC gain there is 1.2 (P1 - P2 is 11.0 and -11.5 mV at 10 mV
  either side of the trip, operating points), but 12 ns after the step
  P1 - P2 is only 2.8 mV, and it climbs to 10.8 mV over 300 ns.
- The input step moves inp alone by 110 mV, and S follows it down by 55 mV
  within 3 ns. The DAC's string, taps and mux trees float on S through the
  replica, but they do not follow: Gr - S rises by 14.5 mV and Gt - S by
  26 mV within 5 ns, and G1 - S and G2 - S, which reach their taps through
  seven switches, rise by up to 17 and 9 mV at 20 to 30 ns. Each returns to
  its DC value (843.7 and 693.6 mV, the same in every input state) over
  about 100 ns.
- At code +63 the shunts carry unequal currents, so a common shift of G1
  and G2 against S is a differential current: the larger shunt on D1 gains
  more than the one on D2, and the loss is that of several mV of input.
  At code +0 the two shunts are equal and the shift cancels, which is why
  the level-64 cases take 5.7 ns. At code -63, out falling, the shift
  helps (3.7 ns), and with the resistors high the shunts' difference at
  full scale is largest.

Budget of the DAC island (string, taps, tree nodes, G1, G2), from the
netlist: to ground, 126 tap wires of 1 fF, 124 tree nodes of 0.5 fF, the
ends' wires (20 fF) and the mux switches' gates on the code lines (about 128
on at ~1.5 fF and 128 off at ~0.5 fF): C_g ~ 0.46 pF. To S, the two 5/5
capacitors at Gt and Gr (0.21 pF each) and the replica's gates (~0.1 pF):
C_s ~ 0.52 pF. A fast step of S then leaves a share C_g / (C_g + C_s) ~ 0.47
of it on the island, which the replica (4 units at I_R, gm ~ 30 uS) takes
back with tau ~ (C_g + C_s) / gm ~ 33 ns; within S's 3 ns fall it has taken
back little. The G nodes have their own 0.2 pF to S, so they follow S at
first and then drift to their taps' error through the trees (about 100 to
200 kOhm and 0.35 pF, 35 to 70 ns). The deck's 14.5 to 26 mV against the
estimate's ~25 mV, and the slow return, agree with this picture.

Levers: (a) more capacitance from the string's ends to S: C_s of 1.8 pF
(two 10/10 capacitors, 0.85 pF each) cuts the share from 0.47 to 0.20, and
tau grows to ~75 ns, beyond the delay's 10 ns, so the error within the
delay is about 2.4 times smaller; S gains 1.3 pF on its ~1 pF, which slows
S's own move (a larger share of a one-sided input step then lands on the
stepped device, which helps). (b) More capacitance from G1 and G2 to S: the
delay falls further, but the DAC's settling (DR7, 505 ns at ss against
1000 ns) scales with the G nodes' capacitance through the trees, so a
fourfold G capacitance would break DR7. (c) A faster replica needs more
string current. Lever (a) is taken.

The trim step at the ss_res_low crossing (0.294 mV against 0.3 mV, section
3) is the string's: the step follows delta = I_R x R_u and, through the
shunts' current at the code centre (63.5 delta above the replica), rises
faster than delta. The lsb bench's steps at ss with the resistors high and
low, 0.420 and 0.294 mV for a resistance ratio of 1.14 / 0.86 = 1.33, give
step ~ delta^1.27. I_R raised by 7.5 % (the diode's sink 8/6 to 8.6/6, the
copy 1:1) then lifts every step by about 9.6 %: 0.322 mV at ss_res_low,
0.55 mV at ff_res_high, the reach at ff from 22.3 to about 24.4 mV, and the
residual after trim (below one step) to at most about 0.42 mV at tt against
0.5 mV. The string's span grows by 11 mV, taken from the Gt source's 0.22 V
of Vsd at ss, CM 1.1 V. A string current that scales as 1 / R would make
the step independent of the resistors; that needs a reference voltage, and
is left to the redesign of the step for the half-step search.

Trials (local decks: the delay case of the crossing, ff_res_high -40 C, code
+63, CM 0.9 V, out falling, extracted core; the dacsettle bench's own deck
at ss for DR7; capacitors at Gt and Gr to S as W/L in um):

| Gt | Gr | I_R | delay, ns | DR7, ns |
|---|---|---|---|---|
| 5/5 | 5/5 | 2.00 uA | 10.58 (CM 1.1 V) | 505 (run C) |
| 10/10 | 10/10 | 2.00 uA | 9.08 | - |
| 10/10 | 10/10 | 2.15 uA | 9.83 | 652 (bench) |
| 14/14 | 14/14 | 2.15 uA | 9.53 | - |
| 20/20 | 20/20 | 2.15 uA | 9.38 | - |
| 10/10 | 10/10 | 2.08 uA | 9.43 | 655 |
| 14/14 | 14/14 | 2.08 uA | - | 860 (bench) |
| 14/14 | 5/5 | 2.08 uA | 8.98 | 868 |
| 5/5 | 14/14 | 2.08 uA | 11.53 | 499 |
| 10/10 | 14/14 | 2.08 uA | 9.53 | 651 |
| 12/12 | 12/12 | 2.08 uA | 9.28 | 751 |
| 14/14 | 10/10 | 2.08 uA | 9.13 | 865 |
| 12/12 | 8/8 | 2.08 uA | 9.18 | 755 |

With 10/10 also on G1 and G2 (2.15 uA) the case took 8.73 ns, which DR7
cannot pay for. The capacitor at Gt does the work: G1 sits on Gt at code
+63, and Gt, fed by the string source, is held only through the string and
the replica, so its share of the step is the largest (26 mV against 14.5 mV
at Gr); the same capacitor sets how long Gt takes to settle after a code
step draws the G nodes' charge, which is DR7. 12/12 at Gt and 8/8 at Gr is
taken, with I_R at 2.08 uA (+4 %): 8.6/6 (2.15 uA) gave 0.335 mV at
ss_res_low (more than the hand estimate's 0.322 mV) but cost 0.75 ns of delay at full scale, and 8.3/6 gives
0.314 mV there (lsb bench, `signoff sim benches/crossings.toml lsb --corner
ss_res_low`). The string's ends stop short of the floor set by the G
lines' own drift to their taps (9.38 ns with 20/20 at both ends).

The cost is the DAC's settling: DR7 rose from 505 to 755 ns at ss (limit
1000 ns), and the model's settling at each corner's table (CM 1.0 V, 27 C)
from 390-484 to 619-774 ns. The tester-mode bench, which counts a decision
taken before the model's out has settled as a failure, still passes at
20 MHz, but its worst decision at ss now settles in 893.6 ns of the 900 ns
between a code change and the sample (run E, below); at 10 MHz the margin
is 906 ns. The datasheet keeps 20 MHz as the tester clock's limit and says
how little is left there; a faster Gt (a second replica at the top of the
string, or less capacitance once the step no longer grows with the
resistors) is the next revision's lever.

### 2.8 The trim gates tied to S, in the sign-off runs
Run F, the clean-clone `.ci/run` of commit 9395d40 (both configurations
SIGNOFF PASS, 25.6 minutes, 217 tests passed), against run C (commit
2eb1a62); the circuit differs in the DAC alone (section 2.7):

| figure | run C | run F |
|---|---|---|
| delay, worst of every corner at -40 and 125 C | 9.20 ns (ff 125 C) | 8.98 ns (ff 125 C) |
| trim step, every corner | 0.350 to 0.441 mV | 0.374 to 0.477 mV |
| trim reach, narrowest corner | 22.26 mV (ff) | 23.81 mV (ff) |
| DR7 DAC settling at ss | 505 ns | 755 ns |
| DR5 step at -40 and 125 C | +2.35 % | +2.56 % |
| offset shift over CM at full scale | 1.04 mV | 1.15 mV |
| offset after trim, tt, 4 samples | 0.365 mV | 0.309 mV |
| drift, 10 samples a corner | 0.539 mV | 0.555 mV |
| supply current, tt, largest state | 161.4 uA | 163.2 uA |
| saturation margin | 0.108 V | 0.106 V |
| model minus transistors | 0.120 mV | 0.157 mV |
| core_loop_overshoot, drawn core | 5.19 % | 5.07 % |

Runs D (commit 2c92ad5, 39.1 minutes) and E (commit f60672b, 30.5
minutes) were clean-clone runs of the same circuit on the way to run F's
benches (1.28); run E's figures equal run F's to the printed digit. The
larger step moved the CM shift and the model's worst comparison up
(0.157 mV for ss sample 1 at -40 C, against 0.3 mV). The DAC's settling
is the cost of the capacitor at Gt (2.7).

### 2.9 The trim against the supply (own row trim_supply, limit 0.2 mV)
A part is trimmed once at 1.8 V and 27 C. The trimmed offset at full-scale
code then moved by 0.77 mV at 1.62 V and 0.69 mV at 1.98 V (tt, 27 C, CM
1.0 V, code +63, offset servo, extracted core, local deck of the landed
circuit of run F): 2.9 % of the trim for 0.18 V.

By hand. At code c the offset is the shunts' current difference over the
pair's transconductance, offset ~ dI_sh(c) / gm1, with dI_sh growing with
c x delta (delta = I_R x R_u) and with the shunts' common current, which
sits 63.5 delta above the replica's I_R / 4. So
  d ln(offset) / d vdd = k_R x d ln(I_R) / d vdd + lambda_sh - d ln(gm1) / d vdd
with k_R ~ 1.85 (the shunts' common current rises 2.3 % for 1.17 % of
I_R, operating points), and the preamp's drains D = vdd - Vsg3 + Vgs_f
moving with vdd one for one. Output conductances at their operating points
(tt, 27 C, gds / I): the string diode's sink 4.6 %/V (nfet L = 6, its drain
at ps = vdd - 1.08 V), the string source 2.0 %/V (pfet 40/4 at Vsd = vdd -
Gt, 0.3 to 0.5 V, against its diode's fixed Vsg), the shunt units 3.5 %/V
(1/4 at D - S), the pair's gm at fixed current -1.7 %/V. Sum: 1.85 x (4.6 +
2.0) + 3.5 + 1.7 = 17.4 %/V, 3.1 % for 0.18 V, 0.80 mV at 25.5 mV (the deck
gave 0.77). With an ideal I_R the deck gives 0.228 and 0.204 mV: the
preamp's own part (shunts' and pair's output conductance), above the limit
by itself.

Headroom. The string source has vdd - Gt = 0.22 V at 1.62 V and CM 1.1 V
(ss; dac header), no room for a cascode (two saturation voltages of about
0.1 V plus margin). A wide-swing reference that holds the diode's drain at
Gt needs the mirror's Vsg above vdd - Gt + Vdsat at 1.98 V and CM 0.9 V
(0.89 V at ff 125 C) while its Vdsat stays under about 0.2 V at ss -40 C,
which no single pfet_01v8 sizing gives; a regulated (amplifier) mirror
would. The sink has room: ps - vss is 0.42 V at ss -40 C 1.62 V.

Landed: the sink cascoded (8.5/6 under an 8.3/1 cascode whose gate nc is a
0.5/20 diode at 0.26 uA, fed through its own pfet diode from an nb sink):
the sink's current moves 0.01 % for 0.18 V (was 0.8 %), its drain ys at
0.20 V (ss -40 C) to 0.28 V (ff 125 C). nc was first fed from a copy of the
string diode: nc, the cascode, the sink and the string diode then closed a
loop with a second state at zero current, and every operating point of the
whole circuit fell back from dynamic to true gmin stepping (157 of 164 in
the trim bench at tt, against none before), which took the bench from about
13 to 17 minutes with 110 fewer check points. With nc on its own branch
(+0.26 uA) the dynamic stepping completes again. Under the cascode an L = 8 sink (10.7/8) took DR5 from
0.82..2.56 % to -0.25..3.53 %: the old sink's drain followed ps = vdd -
Vsg, which falls at cold, and so gave I_R a tempco of its own; L = 6 under
the cascode puts DR5 at 1.27..2.15 % (lsb bench, tt, ss, ff). DR7 753.5 ns
(was 755), saturation margin 0.104 V (the string source at ss 125 C, as
before), sat bench with the cascode and nc's source added.

Attempts (local decks, tt, 27 C, CM 1.0 V, offset at code +63 at 1.62 and
1.98 V less that at 1.8 V; schematic core unless said):

| attempt | change | 1.62 V | 1.98 V |
|---|---|---|---|
| - | run F's circuit (extracted core) | +0.769 | -0.685 |
| - | run F's circuit | +0.774 | -0.688 |
| diagnosis | ideal I_R | +0.228 | -0.204 |
| 1 | sink cascoded, nc a 0.42/8 diode (ys 0.16 V) | +0.384 | -0.308 |
| 2 | 1, and shunt and replica units 2/8 in place of 1/4 | +0.326 | -0.265 |
| 3 | 2, and lvt cascodes 20/0.5 between the pair and shunt drains and D, gates on Gt (a new preamp port) | +0.222 | -0.163 |
| - | sink 8.5/6 cascoded, nc a 0.5/20 diode fed from the string diode (ys 0.25 V) | +0.397 | -0.313 |
| landed | sink 8.5/6 cascoded, nc a 0.5/20 diode on its own branch (ys 0.25 V) | +0.402 | -0.318 |
| landed | the same, extracted core | +0.394 | -0.312 |

The trimsupply bench (`signoff sim signoff/docslice.toml trimsupply --corner
tt,ss,ff`, extracted core, 36 changes a corner): run F's circuit at ss gave
-1.078 to +1.178 mV; the landed circuit gives -0.472 to +0.624 mV at tt,
-0.601 to +0.760 mV at ss and -0.357 to +0.523 mV at ff, the largest at CM
1.1 V and 1.62 V (ss, 125 C, code +63: +0.760 mV). The bench takes 3.4
minutes for the three corners (8.8 CPU-minutes).

Attempt 3 holds the pair's and shunts' drains against the supply and
leaves the string source's part, about 0.17 mV; its shunts kept only 0.2 V
of Vds. Attempts 2 and 3 change the drawn core and were not carried
further. The row stays unmet and is listed in signoff/pending with the
trimsupply bench's worst figure; what is left is the string source's output
conductance near the edge of saturation at 1.62 V and CM 1.1 V (the worst
cases are all at CM 1.1 V) and the preamp's own part: a regulated mirror
for the source and a cascode at D are the next revision's levers.

### 2.10 Large codes over temperature (own row drift_large_code, limit 1 mV)
Four mismatch samples a corner are trimmed at 27 C by the search's rule
with 12 mV in series with the inputs, each sign in turn, and measured at
-40 and 125 C (the model bench's sample deck, extracted core). A case
within the reach keeps what the trim leaves at 27 C (less than one step)
plus the drift at its code: the step's temperature dependence times the
code (DR5, 1.5 to 1.8 % at the ends, about 0.3 mV at code -34 at ss) and
the sample's own untrimmed drift. The worst such value is +0.91 mV (ss
sample 2, +12 mV, code -34, -40 C: 0.48 mV left at 27 C, 0.43 mV of drift).

ff sample 1 has -13.6 mV of its own: with +12 mV in series the search must
take out 25.6 mV, and the code reaches 23.4 mV at ff (run G). It stops at code -63
with -2.30 mV left at 27 C, and gives -1.93 and -2.12 mV at the ends. This
is the reach, not the drift: no trim of this step could do better, and the
row stays pending until the reach grows (the half-step search's step, to at
least 30 mV at every corner). Every other value lies within -0.32 and
+0.92 mV (46 of 48; `signoff sim signoff/docslice.toml model --corner
tt,ss,ff --samples 4`).

Attempt 1 (not landed): the string current 10 % higher (the diode's sink
9.35/6 for 8.5/6), on a copy of the tree, model bench at ff (`signoff sim
... model --corner ff --samples 2`; the nominal run's refit was not
compared). The step grows about 12 %, the reach at ff to about 26 mV, and
ff sample 1's +12 mV case is trimmed within reach: 0.037 mV left at 27 C,
0.554 mV at -40 C and 0.275 mV at 125 C (the -12 mV case 0.132 and 0.002
mV). It was not landed: a larger step moves every trim figure (the residual
after trim, which offset_tt holds to 0.5 mV at tt, grows with it; the CM
shift and trim_supply grow with the reach; DR7 and the delay at full scale
move with the string current), and none of those benches was run on it.
Attempts with 9.8/6 and 10.2/6 were started and stopped unfinished. The
step and the reach are the half-step search's to redesign; the row stays
pending until then.

## 3. Corner crossings

`make crossings` runs each block's shortest bench at the crossings that the
specification's ranges allow (benches/crossings.toml): slow and cold (ss,
-40 C, 1.62 V, which is the ss corner), fast and hot at low supply (ff_hot_low,
125 C, 1.62 V), fast and hot at high supply (ff, 125 C, 1.98 V), slow and hot
at low supply with the resistors and capacitors high and low
(ss_hot_res_high, ss_hot_res_low: ss 125 C 1.62 V), and the passives against
the transistors (ss_res_low: ss -40 C 1.62 V with res and cap low;
ff_res_high: ff 125 C 1.98 V with res and cap high). The delay rows run every
crossing at -40 and 125 C, as at the sign-off corners, so their figures at
ss_hot_res_high and ss_hot_res_low are those of ss and ss_res_low. The run
below is on commit 9395d40 (the trim gates tied to S, section 2.7), the
core extracted from its layout and the other blocks on the schematic,
nominal devices; it took 24 minutes on eight cores. Worst figure of each
row at each crossing:

| row | limit | ss | ff_hot_low | ff | ss_res_low | ff_res_high | ss_hot_res_high | ss_hot_res_low |
|---|---|---|---|---|---|---|---|---|
| testsw, dr1_test_short | <= 0.2 mV | 0.009 | 0.016 | 0.009 | 0.009 | 0.009 | 0.014 | 0.014 |
| sat, sat_margin | >= 0.1 V | 0.106 | 0.119 | 0.124 | 0.106 | 0.116 | 0.106 | 0.106 |
| fbratio, fb_return | +-3 % | -1.39 | +1.13 | +1.68 | -1.32 | +1.52 | -1.39 | -1.32 |
| core, core_overshoot | <= 10 % | 5.07 | 1.49 | 1.26 | 4.49 | 1.58 | 2.21 | 1.91 |
| tailfb, loop gain | <= -6 dB | -28.6 | -28.3 | -28.1 | -29.6 | -27.2 | -28.2 | -29.0 |
| stage2, gain | >= 400 | 1042 | 583 | 858 | 1093 | 839 | 521 | 525 |
| dacsettle | <= 1000 ns | 755 | 627 | 628 | 610 | 789 | 789 | 630 |
| lsb, dr5_lsb_tempco | +-5 % | +1.8 | +1.5 | +2.6 | +2.7 | +4.5 | +1.8 | +2.7 |
| lsb, lsb_step | 0.3 to 0.9 mV | 0.450 | 0.354 | 0.372 | 0.314 | 0.538 | 0.450 | 0.314 |
| cm, cm_shift | <= 1.5 mV | 1.15 | 0.71 | 0.49 | 0.71 | 0.74 | 1.05 | 0.62 |
| delay, -40 C | <= 10 ns | 8.88 | 7.59 | 8.12 | 8.15 | 9.24 | 8.88 | 8.15 |
| delay, 125 C | <= 10 ns | 8.91 | 8.11 | 8.98 | 8.55 | 9.60 | 8.91 | 8.55 |
| delay, extra transitions | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Every row holds at every crossing. The two misses of the run on commit
2eb1a62 (the damped signal path) are mended:

- The delay at ff_res_high was 10.76 ns at -40 C and 10.17 ns at 125 C,
  code +63 with out falling; it is now 9.24 and 9.60 ns (CM 0.9 V). The
  cause was not the far load's current during the underdrive, as that run's
  note guessed, but the DAC's string lagging S after the input step (2.7):
  with the resistors high the shunts' difference at full scale is largest,
  and so is the differential current that the lag makes.
- The lsb bench's mean step at ss_res_low was 0.294 mV; it is now
  0.314 mV, with the string current 4 % higher (2.7). The same step is
  0.538 mV at ff_res_high, and DR5 there is +4.5 % against +-5 %: the step
  still grows with the resistors (as delta^1.27), which the half-step
  search's redesign of the step is to remove.

The closest rows to their limits at a crossing are DR5 at ff_res_high
(+4.5 %), the delay at ff_res_high 125 C (9.60 ns) and the saturation
margin (0.106 V, ss and the slow crossings).

The start-up bench was not run at the crossings; it runs at the three
sign-off corners in CI. Before this revision, on the first layout's circuit
(commit e405d73, mended delay bench), the slowest crossing for the delay
was ff_res_high with 8.00 ns, and the core's overshoot missed at every
crossing (42.9 to 49.1 %).
