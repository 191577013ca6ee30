core bench: closed-loop steps of the level-shifted diode loops
* ============================================================================
* core.sp : closed-loop steps into D1, D2 and the sense node F
* ============================================================================
* The core (preamp and shunt, by name) in the comparator's own fixture: bias,
* dac, stage 2 and outbuf from cells/, wired as cells/docslice.spice with fbn on S,
* and the sources of benches/sources.inc. Every loop is closed. For each code
* (+0, +63, -63: levels 64, 127, 0) the offset servo finds the trip (ob
* at mid-supply) and is opened; the inputs stay there. One transient then
* steps, each up and back down with 0.1 ns edges and 500 ns apart:
*   D1, D2  0.4 uA into the node (2.5 % of the 16 uA load branch)
*   F       both shunt gates 3 mV up, through a source in series with each
*           dac output: the sense copies sink ~3 % more current from F. The
*           shunts step D1 and D2 by the same common-mode current.
* F is inside the shunt cell: it takes no bench element, so it is stepped
* through the gates. Markers st1, st2, stg (0 -> 1 -> 0) carry the steps;
* benches/core_post.py reads core_L and prints overshoot_pct for each loop,
* level and direction. Probes: D1, D2, F, o1 alone.
* ============================================================================
.param cm=1.0
.include $ROOT/benches/sources.inc
.include $ROOT/cells/bias.spice
.include $ROOT/cells/dac.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/outbuf.spice

* ---------------------------------------------------------------- comparator
xbias vdd 0 ibias nb    bias
xpre  vdd 0 inp inn nb D1 D2 P1 P2 S preamp
xsh   vdd 0 D1 D2 S G1s G2s nb S shunt
xdac  vdd 0 S nb c6 c5 c4 c3 c2 c1 c0 G1 G2 dac
xs2   vdd 0 P1 P2 nb o1 stage2
xob   vdd 0 o1 out outbuf
eobs  obs 0 xob.ob 0 1

* ---------------------------------------------------------------- steps
vst1  st1 0 dc 0 pulse(0 1 100n 0.1n 0.1n 500n 10u)
vst2  st2 0 dc 0 pulse(0 1 1100n 0.1n 0.1n 500n 10u)
vstg  stg 0 dc 0 pulse(0 1 2100n 0.1n 0.1n 500n 10u)
gd1   0   D1  st1 0 0.4u
gd2   0   D2  st2 0 0.4u
eg1   G1s G1  stg 0 3m
eg2   G2s G2  stg 0 3m
.save v(vcms) v(inp) v(inn) v(st1) v(st2) v(stg) v(D1) v(D2) v(xsh.F) v(o1) v(vdd)

.control
op
let t = v(vcms)
set cmv = "$&t"
destroy all
foreach lvl 64 127 0
  alter vlvl dc = $lvl
  alter vinp dc = $cmv
  alter vinn dc = $cmv
  alter vkserv dc = 1
  op
  let t = v(inp) - v(inn)
  set dv = "$&t"
  destroy all
  alter vkserv dc = 0
  let t = $cmv + $dv/2
  alter vinp dc = t
  let t = $cmv - $dv/2
  alter vinn dc = t
  tran 0.05n 3100n 0 0.2n
  wrdata core_$lvl v(st1) v(st2) v(stg) v(D1) v(D2) v(xsh.F) v(o1) v(vdd)
  destroy all
  echo dbg level $lvl trip $dv
end
.endc
.end
