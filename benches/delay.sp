delay bench: propagation delay with 10 mV overdrive after 100 mV underdrive
* For levels 64, 127 and 0 (codes +0, +63, -63) and CM 0.9 and 1.1 V, the
* trip of inp (inn and vcm held at CM) is found by DC bisection. A transient
* then steps inp alone through its 1 kOhm source with 1 ns edges:
*   0-1 us trip-100 mV, 1-2 us trip+10 mV (out rises),
*   2-3 us trip+100 mV, 3-4 us trip-10 mV (out falls).
* Each transient's v(inp) and v(out) go to delay_LEVEL_CM.txt (wrdata), and
* each case's trip to delay_cases.txt. benches/delay_post.py reads them:
* tpd runs from inp crossing the trip to out crossing vdd/2, and every
* crossing of out beyond the two that the steps call for is counted in
* extra_transitions (ringing in the level-shifted loads shows there).
* Figures: tpd_ns (12 values), extra_transitions.
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(out) v(inp) v(vdd)
.control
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

    * ---- trip of inp by bisection, +-60 mV around CM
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
    let t = ($trip - $vc)*1000
    set offmv = "$&t"
    echo dbg level $lvl cm $vc trip_offset_mv $offmv

    * a trip at the window's edge is not a trip: 1000 ns fails the row
    if abs($offmv) > 59.9
      echo dbg level $lvl cm $vc no trip inside +-60 mV
      echo case $lvl $vc none >> delay_cases.txt
    else

      * ---- steps around the trip
      let t = $trip - 0.1
      set v0 = "$&t"
      let t = $trip + 0.01
      set v1 = "$&t"
      let t = $trip + 0.1
      set v2 = "$&t"
      let t = $trip - 0.01
      set v3 = "$&t"
      alter @vinp[pwl] = [ 0 $v0 1u $v0 1.001u $v1 2u $v1 2.001u $v2 3u $v2 3.001u $v3 4u $v3 ]
      tran 0.1n 4u 0 5n

      wrdata delay_{$lvl}_{$vc}.txt v(inp) v(out)
      echo case $lvl $vc $trip delay_{$lvl}_{$vc}.txt >> delay_cases.txt
      destroy all
    end
  end
end
.endc
.end
