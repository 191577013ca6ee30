delay bench: propagation delay with 10 mV overdrive after 100 mV underdrive
* For levels 64, 127 and 0 (codes +0, +63, -63) and CM 0.9 and 1.1 V, the
* trip of inp (inn and vcm held at CM) is found by DC bisection. A transient
* then steps inp alone through its 1 kOhm source with 1 ns edges:
*   0-1 us trip-100 mV, 1-2 us trip+10 mV (out rises),
*   2-3 us trip+100 mV, 3-4 us trip-10 mV (out falls).
* tpd runs from inp crossing the trip to out crossing vdd/2.
* Every crossing of out beyond the two that the steps call for is counted
* in extra_transitions (ringing in the level-shifted loads shows there).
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
set extra = 0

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
      echo tpd_ns = 1000
      echo tpd_ns = 1000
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

      * a missing edge fails its measure, which voids the run; the 1000 ns
      * left in t then also fails the row when the deck is run by hand
      meas tran tr trig v(inp) val=$trip rise=1 td=0.99u targ v(out) val=$half rise=1 td=0.99u
      meas tran tf trig v(inp) val=$trip fall=1 td=2.99u targ v(out) val=$half fall=1 td=2.99u
      let t = 1000
      let t = tr*1e9
      echo tpd_ns = $&t
      echo dbg level $lvl cm $vc rise_ns $&t
      let t = 1000
      let t = tf*1e9
      echo tpd_ns = $&t
      echo dbg level $lvl cm $vc fall_ns $&t

      * ---- crossings of vdd/2 over the whole run, two expected
      let hi_out = v(out) gt $half
      let t = length(hi_out) - 1
      set n1 = "$&t"
      let t = length(hi_out) - 2
      set n2 = "$&t"
      let flips = abs(hi_out[1,$n1] - hi_out[0,$n2])
      let t = floor(mean(flips)*length(flips) + 0.5) - 2
      set more = "$&t"
      echo dbg level $lvl cm $vc crossings_beyond_two $more
      if $more > 0
        let t = $extra + $more
        set extra = "$&t"
      end
      destroy all
    end
  end
end

echo extra_transitions = $extra
.endc
.end
