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
(~0.27 pF) it gives 68 deg. The sense diode's bypass went from 1/1 to 4/2
for the same reason.

### 1.4 Sense diode out of saturation
The shunt cell's sense follower was 1/0.5 at 5 uA, twice the preamp
followers' current density, so F sat 0.05-0.2 V above D (1.52-1.67 V at
tt) and the sense PMOS had 0.13-0.28 V across it. The fed-back current was
then 1.14x the intended one at 27 C and 1.59x at 125 C, which held the
pair's gm up while the shunts' fell. The follower is now 4/0.5.

## 2. Limits still missed
