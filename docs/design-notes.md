# docslice design notes

Design failures met while building the first whole circuit, with their
cause and fix, and each attempt at a limit still missed. Figures are from the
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
sweep of the level index gives all 128 offsets, 3.3 min at tt. A servo
taken from out (through the inverter and buffer, loop gain ~1e7) still fell
back on gmin stepping at every point.

### 1.3 Level-shifted diode loops at 41 deg of phase margin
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
drain capacitance on S, which the one-input step moves. It is left so until
the core is drawn and extracted.

## 2. Limits still missed

### 2.1 Trim step over temperature (DR5, own row, limit +-5 %)
LSB(T)/LSB(27 C) - 1 from the lsb bench (offsets at levels 0 and 127):

| attempt | change | tt -40 / 125 C | ss | ff |
|---|---|---|---|---|
| 1 | as first built (sense follower 1/0.5) | -4.2 / -7.3 % | -5.6 / -3.2 % | -2.2 / -11.7 % |
| 2 | sense follower 4/0.5 (1.4) | -5.2 / +5.1 % | -6.3 / +7.3 % | -3.9 / +1.4 % |
| 3 | tail sink 134/8 (1.5), for the CM shift | -6.9 / +7.7 % | -8.0 / +10.0 % | -5.5 / +3.8 % |

With the fed-back current right, the LSB rises with temperature by about
600 ppm/K: the string's res_high_po adds about +390 ppm/K (its head term
dilutes the body's tc1) and gm_sh/gm1 the rest, since the shunts run at a
higher current density than the pair. The next attempt is to set the string
current from a voltage across a matched res_high_po, so that delta is a
resistor ratio times a voltage whose tempco leans against gm_sh/gm1.

### 2.2 Headroom of the loads at ff 125 C, 1.62 V
M3/M5 and the sense PMOS keep only 0.21-0.22 V of Vsd at ff 125 C 1.62 V
(op at the trip), under the 0.3 V of the plan's headroom table. The
followers sit in the substrate, and their body effect lifts D to 1.40 V. No
row fails from it at the three corners that CI runs; the crossing is run
outside CI (specification, section 15) and is open.

### 2.3 Phase margin of the sense loop
With the sense diode's loop opened at the gate of its PMOS, the rest of the
circuit still holds the tail-feedback loop, and with the diode gone the
node F is high-impedance: the opened loop is itself regenerative. Its gain
peaks near 60 at 2 MHz while its phase rises through 180 deg, then falls to
a lag of about 115 deg where it crosses unity. The lshift bench reads the
margin as on a Bode plot, from the wrapped phase at the crossing (67 deg at
tt). A Nyquist count with the opened loop's own right-half-plane poles has
not been made, so this margin is not a proof of stability; the delay bench
counts no extra output transition at any corner.
