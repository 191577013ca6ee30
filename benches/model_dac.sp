model bench: DAC deck, G1 - G2 at every level, 27 C
* The DAC and its bias alone, mismatch off, with S held where the whole
* circuit puts it at level 64 and 27 C (source_v, which benches/model.py
* sets from the nominal deck's "source 27" line). One DC sweep of the level
* gives G1 - G2 at all 128 levels in about 30 s; the same sweep of the
* whole comparator took about 3 minutes (design notes 1.17). model/fit.py
* maps G1 - G2 to the offset by a cubic fitted at the nominal deck's
* sixteen levels.
* Writes dac_27.txt: level, G1 - G2 in mV.
.param cm=1.0
.param source_v=0.43
.include $ROOT/benches/sources.inc
* the servo's copy of ob: no comparator here, so held at 0
vobs obs 0 dc 0
vsrc S    0 dc {source_v}
xbias vdd 0 ibias nb bias
xdac  vdd 0 S nb c6 c5 c4 c3 c2 c1 c0 G1 G2 dac
.save v(G1) v(G2)

.control
* With the string's cascoded sink each level falls back on gmin stepping.
* On KLU every level converges in the dynamic stepping, in a sixth of
* Sparse's time, and the table is smooth; Sparse once left one level 34 uV
* of G1 - G2 off its neighbours' line (tt, level 7), within its tolerance.
* The bench runs the deck again with solver = sparse where KLU falls back
* on the transient op or the cubic misses.
set solver = klu
option $solver
option temp = 27
dc vlvl 0 127 1
let dg = 1000*(v(G1) - v(G2))
wrdata dac_27.txt dg
.endc
.end
