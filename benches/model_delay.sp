model bench: delay deck, out after a 100 mV underdrive, nominal, 27 C
* The nominal comparator (mismatch off) in the DC fixture, CM 1.0 V, level
* 64 (code +0), 27 C. The offset servo gives the trip; then, servo open and
* inn held at the common mode, inp alone steps at 1 ns from the trip -
* underdrive to the trip + overdrive (rise) and from the trip + underdrive
* to the trip - overdrive (fall), for each of overdrives_mv. Each edge is a
* 61 ns transient from its own operating point, with the step held at
* 0.05 ns; the damped loops settle within 10 ns of an edge (design notes
* 1.27). Writes delay_VOD_rise.txt and delay_VOD_fall.txt: time, the input
* difference less the trip, out; benches/model.py reads the delay by the
* delay bench's rule (benches/delay_post.py).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd)

.control
set overdrives_mv = ( 2 5 10 20 50 )
set underdrive_mv = 100

* Operating points go straight to gmin stepping (design notes 1.28): the
* direct Newton start never converges on the whole circuit. On KLU an
* iteration takes about half of Sparse's time, to the same uV; where a
* KLU run falls back on the transient op or fails a check, the bench
* runs the deck again with solver = sparse.
set solver = klu
option noopiter
option $solver
option temp = 27
* the common mode from its source, without an operating point
let t = @vinp[dc]
set cmv = "$&t"

* ---- the trip at level 64, servo closed
alter vlvl dc = 64
alter vkserv dc = 1
op
let t = v(inp) - v(inn)
set trip = "$&t"
destroy all
alter vkserv dc = 0
alter vinp dc = $cmv
alter vinn dc = $cmv

foreach vod $overdrives_mv
  let t = $cmv + $trip - $underdrive_mv*1e-3
  set v0 = "$&t"
  let t = $cmv + $trip + $vod*1e-3
  set v1 = "$&t"
  let t = $cmv + $trip + $underdrive_mv*1e-3
  set v2 = "$&t"
  let t = $cmv + $trip - $vod*1e-3
  set v3 = "$&t"
  * rise
  alter @vinp[pwl] = [ 0 $v0 1n $v0 2n $v1 61n $v1 ]
  tran 0.01n 61n 0 0.05n
  let vd = v(inp) - v(inn) - $trip
  wrdata delay_{$vod}_rise.txt vd v(out)
  destroy all
  * fall
  alter @vinp[pwl] = [ 0 $v2 1n $v2 2n $v3 61n $v3 ]
  tran 0.01n 61n 0 0.05n
  let vd = v(inp) - v(inn) - $trip
  wrdata delay_{$vod}_fall.txt vd v(out)
  destroy all
end
echo delay_deck_done
.endc
.end
