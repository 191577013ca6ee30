cm bench: offset shift over the common-mode range at full-scale code
* DC. At levels 127 and 0 (codes +63 and -63) the offset (the differential
* input at which out changes) is found by the fixture's offset servo,
* checked 0.1 mV either side with the servo open (a 17-step bisection where
* the check fails, design notes 1.28), at CM 0.9, 1.0 and 1.1 V, with vinp,
* vinn and vcm moved together. The shift of a code is
* the largest of its three offsets less the smallest.
* Figures: shift_mv (2 values, +63 then -63).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(out) v(vdd) v(inp) v(inn)
.control
* operating points go straight to gmin stepping (design notes 1.28)
option noopiter
op
let t = v(vdd)/2
set half = "$&t"
destroy all

foreach lvl 127 0
  alter vlvl dc = $lvl
  set offs = ( )
  foreach vc 0.9 1.0 1.1
    alter vcmx dc = $vc

    * ---- the fixture's offset servo (its output split evenly on inp and
    * inn, as the bisection below splits it), then two points with the
    * servo open, 0.1 mV either side, which must put out on opposite
    * sides; where they do not, bisection of the differential input
    alter vinp dc = $vc
    alter vinn dc = $vc
    alter vkserv dc = 1
    op
    let t = v(inp) - v(inn)
    set trip = "$&t"
    destroy all
    alter vkserv dc = 0
    let t = $vc + ($trip - 0.0001)/2
    alter vinp dc = t
    let t = $vc - ($trip - 0.0001)/2
    alter vinn dc = t
    op
    let t = v(out) lt $half
    set oklo = "$&t"
    destroy all
    let t = $vc + ($trip + 0.0001)/2
    alter vinp dc = t
    let t = $vc - ($trip + 0.0001)/2
    alter vinn dc = t
    op
    let t = v(out) gt $half
    set okhi = "$&t"
    destroy all
    let t = $oklo + $okhi
    if t < 2
      echo dbg servo trip $trip at level $lvl cm $vc failed its check, bisection
      set lo = -0.06
      set hi = 0.06
      set k = 0
      while $k < 17
        let t = ($lo + $hi)/2
        set mid = "$&t"
        let t = $vc + $mid/2
        alter vinp dc = t
        let t = $vc - $mid/2
        alter vinn dc = t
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
    let t = $trip*1000
    set off = "$&t"
    echo dbg level $lvl cm $vc offset_mv $off
    set offs = ( $offs $off )
  end

  * ---- shift; a trip at the window's edge is not a trip, so 1000 fails the row
  let o = vector(3)
  let o[0] = $offs[1]
  let o[1] = $offs[2]
  let o[2] = $offs[3]
  let t = vecmax(o) - vecmin(o)
  if vecmax(abs(o)) > 59.9
    echo dbg level $lvl no trip inside +-60 mV
    let t = 1000
  end
  echo shift_mv = $&t
  destroy all
end
.endc
.end
