delay bench: propagation delay with 10 mV overdrive after 100 mV underdrive
* For levels 64, 127 and 0 (codes +0, +63, -63) and CM 0.9 and 1.1 V, the
* trip of inp (inn and vcm held at CM) is the fixture's offset servo's, all
* of it on inp, checked at 0.1 mV either side with the servo open, with a
* 15-step DC bisection where the check fails (design notes 1.28). Two
* transients then step inp alone through its 1 kOhm source with a 1 ns edge,
* each from the operating point at its start (the state that a long hold
* leaves):
*   rise: trip-100 mV until 1 ns, trip+10 mV from 2 ns to 61 ns (out rises)
*   fall: trip+100 mV until 1 ns, trip-10 mV from 2 ns to 61 ns (out falls)
* The time step is held at 0.05 ns or less through the whole window: with a
* 5 ns step over a 4 us run, out's edge fell between two points 4.5 ns apart
* and the line between them put the crossing up to 2 ns early (design notes).
* Each transient's v(inp) and v(out) go to delay_LEVEL_CM_EDGE.txt (wrdata),
* and each case's trip to delay_cases.txt. benches/delay_post.py reads them:
* tpd runs from inp crossing the trip to out crossing vdd/2, and every
* crossing of out beyond the one that each step calls for is counted in
* extra_transitions (ringing in the level-shifted loads shows there).
* Figures: tpd_ns (12 values), extra_transitions.
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(out) v(inp) v(vdd)
.control
* operating points go straight to gmin stepping (design notes 1.28)
option noopiter
op
let t = v(vdd)
set vd = "$&t"
let t = v(vdd)/2
set half = "$&t"
destroy all
echo half $half > delay_cases.txt

foreach lvl 64 127 0
  alter vlvl dc = $lvl
  foreach vc 0.9 1.1
    alter vinn dc = $vc
    alter vcmx dc = $vc

    * ---- trip of inp: the fixture's offset servo with its whole output
    * on inp (inn held at CM, as the steps below hold it), then two points
    * with the servo open, 0.1 mV either side, which must put out on
    * opposite sides; where they do not, bisection over +-60 mV
    alter esvp gain = 1
    alter esvn gain = 0
    alter vinp dc = $vc
    alter vkserv dc = 1
    op
    let t = v(inp)
    set trip = "$&t"
    destroy all
    alter vkserv dc = 0
    let t = $trip - 0.0001
    alter vinp dc = t
    op
    let t = v(out) lt $half
    set oklo = "$&t"
    destroy all
    let t = $trip + 0.0001
    alter vinp dc = t
    op
    let t = v(out) gt $half
    set okhi = "$&t"
    destroy all
    let t = $oklo + $okhi
    if t < 2
      echo dbg level $lvl cm $vc servo trip $trip failed its check, bisection
      let t = $vc - 0.06
      set lo = "$&t"
      let t = $vc + 0.06
      set hi = "$&t"
      set k = 0
      while $k < 15
        let t = ($lo + $hi)/2
        set mid = "$&t"
        alter vinp dc = $mid
        op
        let t = v(out)
        if t > $half
          set hi = $mid
        else
          set lo = $mid
        end
        destroy all
        let t = $k + 1
        set k = "$&t"
      end
      let t = ($lo + $hi)/2
      set trip = "$&t"
    end
    let t = ($trip - $vc)*1000
    set offmv = "$&t"
    echo dbg level $lvl cm $vc trip_offset_mv $offmv

    * a trip at the window's edge is not a trip: 1000 ns fails the row
    if abs($offmv) > 59.9
      echo dbg level $lvl cm $vc no trip inside +-60 mV
      echo case $lvl $vc none >> delay_cases.txt
    else

      * ---- steps around the trip, each from its own operating point
      let t = $trip - 0.1
      set v0 = "$&t"
      let t = $trip + 0.01
      set v1 = "$&t"
      let t = $trip + 0.1
      set v2 = "$&t"
      let t = $trip - 0.01
      set v3 = "$&t"
      alter @vinp[pwl] = [ 0 $v0 1n $v0 2n $v1 61n $v1 ]
      tran 0.01n 61n 0 0.05n
      wrdata delay_{$lvl}_{$vc}_rise.txt v(inp) v(out)
      destroy all
      alter @vinp[pwl] = [ 0 $v2 1n $v2 2n $v3 61n $v3 ]
      tran 0.01n 61n 0 0.05n
      wrdata delay_{$lvl}_{$vc}_fall.txt v(inp) v(out)
      echo case $lvl $vc $trip delay_{$lvl}_{$vc}_rise.txt delay_{$lvl}_{$vc}_fall.txt >> delay_cases.txt
      destroy all
    end
  end
end
.endc
.end
