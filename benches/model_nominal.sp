model bench: nominal deck, offset at sixteen levels and the DAC's settling
* The nominal comparator (mismatch off) in the DC fixture, CM 1.0 V. At
* each of temps (model/fit.py's STEP_TEMPS: the step at 0 and 85 C as well,
* which a parabola through -40, 27 and 125 C missed by up to 0.7 % at 85 C)
* and each of levels (model/fit.py's SPARSE_LEVELS, spread over the range)
* the offset servo gives the trip v(inp) - v(inn); at
* check_levels the servo point is checked with the servo open: out must lie
* below vdd/2 at the trip - 0.1 mV and above it at + 0.1 mV. At level 64
* the deck prints v(S), where the DAC deck holds S. Operating points go
* straight to gmin stepping (design notes 1.28).
* Then the DAC's settling at 27 C: full-scale code steps (64 -> 127 at
* 3 us, 127 -> 0 at 6 us, 0 -> 64 at 9 us), G1 - G2 and the middle taps'
* step written to dacsettle_wave.txt for benches/dacsettle_post.py; the
* inputs sit flat at the common mode (design notes 1.18).
* Lines for benches/model.py:
*   sparse TEMP LEVEL OFFSET_MV     source TEMP V(S)     servo_misses N
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd) v(xdut.S)
.save v(xdut.G1) v(xdut.G2) v(xdut.xdac.t63) v(xdut.xdac.t64)

.control
set temps = ( -40 0 27 85 125 )
set levels = ( 0 9 18 27 36 45 54 63 64 73 82 91 100 109 118 127 )
set check_levels = ( 0 63 64 127 )
* servo check: out on each side of vdd/2 at the trip -+ check_v
set check_v = 1e-4

* Operating points go straight to gmin stepping (design notes 1.28): the
* direct Newton start never converges on the whole circuit. On KLU an
* iteration takes about half of Sparse's time, to the same uV; where a
* KLU run falls back on the transient op or fails a check, the bench
* runs the deck again with solver = sparse.
set solver = klu
option noopiter
option $solver
* the common mode and mid-supply from the sources, without an operating point
let t = @vinp[dc]
set cmv = "$&t"
let t = @vsup[dc]/2
set vh = "$&t"
set nbad = 0

foreach tc $temps
  option temp = $tc
  foreach lv $levels
    alter vlvl dc = $lv
    alter vkserv dc = 1
    op
    let d = v(inp) - v(inn)
    set dv = "$&d"
    let o = 1000*d
    echo sparse $tc $lv $&o
    if $lv eq 64
      let t = v(xdut.S)
      echo source $tc $&t
    end
    destroy all
    set check = 0
    foreach c $check_levels
      if $lv eq $c
        set check = 1
      end
    end
    if $check eq 1
      * ---- servo check, servo open
      alter vkserv dc = 0
      let t = $cmv + ($dv - $check_v)/2
      alter vinp dc = t
      let t = $cmv - ($dv - $check_v)/2
      alter vinn dc = t
      op
      let t = v(out) lt $vh
      set oklo = "$&t"
      destroy all
      let t = $cmv + ($dv + $check_v)/2
      alter vinp dc = t
      let t = $cmv - ($dv + $check_v)/2
      alter vinn dc = t
      op
      let t = v(out) gt $vh
      set okhi = "$&t"
      destroy all
      if $oklo + $okhi lt 2
        let t = $nbad + 1
        set nbad = "$&t"
        echo dbg servo check failed nominal $tc $lv out_low_ok $oklo out_high_ok $okhi
      end
      alter vinp dc = $cmv
      alter vinn dc = $cmv
    end
  end
end

* ---- DAC settling, 27 C, servo open, inputs at the common mode
option temp = 27
alter vkserv dc = 0
alter vinp dc = $cmv
alter vinn dc = $cmv
alter @vlvl[pwl] = [ 0 64 3u 64 3.001u 127 6u 127 6.001u 0 9u 0 9.001u 64 12u 64 ]
tran 0.5n 12u 0 5n
let d = v(xdut.G1) - v(xdut.G2)
let delta = v(xdut.xdac.t63) - v(xdut.xdac.t64)
wrdata dacsettle_wave.txt d delta
destroy all

echo servo_misses $nbad
.endc
.end
