lsb bench: trim step at -40, 27 and 125 C
* ============================================================================
* lsb.sp : DAC step tempco from the offset at the two code ends
* ============================================================================
* DC, common mode 1.0 V, with the DC fixture. At each temperature (set by
* option temp inside the run, as the drift bench does) the input offset is
* found by the fixture's offset servo, checked 0.1 mV either side with the
* servo open (an 18-step bisection where the check fails, design notes
* 1.28), at level index 0 (code -63) and 127 (code +63), and
*   LSB(T) = (offset(0) - offset(127)) / 127.
* Figures: ratio_dev_pct = 100 * (LSB(T) / LSB(27 C) - 1) for T = -40 and
* 125 C, in that order; step_mv = LSB(27 C), the mean trim step.
* The corners carry the res corner with the process: res high at ss and res
* low at ff (nominal at tt). Each res corner is therefore reached at one
* process corner only, not at every process corner.
* A trip at the edge of the search window stops the run with an error.
* ============================================================================
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(out) v(vdd) v(vcms) v(inp) v(inn)

.control
* operating points go straight to gmin stepping (design notes 1.28)
option noopiter
op
let t = v(vdd)
set vd = "$&t"
let t = v(vcms)
set cm = "$&t"
destroy all

set lsbs = ( )
foreach tc 27 -40 125
  option temp = $tc
  set offs = ( )
  foreach lvl 0 127
    alter vlvl dc = $lvl

    * ---- trip: the fixture's offset servo (its output split evenly on
    * inp and inn), then two points with the servo open, 0.1 mV either
    * side, which must put out on opposite sides; where they do not,
    * bisection of the differential input over +-80 mV
    alter vinp dc = $cm
    alter vinn dc = $cm
    alter vkserv dc = 1
    op
    let t = v(inp) - v(inn)
    set trip = "$&t"
    destroy all
    alter vkserv dc = 0
    let t = $cm + ($trip - 0.0001)/2
    alter vinp dc = t
    let t = $cm - ($trip - 0.0001)/2
    alter vinn dc = t
    op
    let t = v(out) lt $vd/2
    set oklo = "$&t"
    destroy all
    let t = $cm + ($trip + 0.0001)/2
    alter vinp dc = t
    let t = $cm - ($trip + 0.0001)/2
    alter vinn dc = t
    op
    let t = v(out) gt $vd/2
    set okhi = "$&t"
    destroy all
    let t = $oklo + $okhi
    if t < 2
      echo dbg servo trip $trip at level $lvl temp $tc failed its check, bisection
      set lo = -0.08
      set hi = 0.08
      set k = 0
      while $k < 18
        let t = ($lo + $hi)/2
        set mid = "$&t"
        let t = $cm + $mid/2
        alter vinp dc = t
        let t = $cm - $mid/2
        alter vinn dc = t
        op
        let t = v(out)
        if t > $vd/2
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

    * ---- window edge: no trip inside the search range
    if abs($trip + 0.08) < 2e-6
      echo dbg no trip above -80 mV at level $lvl temp $tc
      let stop = search_window_edge
    end
    if abs($trip - 0.08) < 2e-6
      echo dbg no trip below 80 mV at level $lvl temp $tc
      let stop = search_window_edge
    end
    set offs = ( $offs $trip )
  end

  let t = ($offs[1] - $offs[2])/127
  set lsbs = ( $lsbs "$&t" )
  let o0 = $offs[1]*1000
  let o1 = $offs[2]*1000
  let l = t*1000
  echo dbg temp $tc offset_l0_mv $&o0 offset_l127_mv $&o1 lsb_mv $&l
end

* ---------------------------------------------------------------- figures
let t = 1000*$lsbs[1]
echo step_mv = $&t
let t = 100*($lsbs[2]/$lsbs[1] - 1)
echo ratio_dev_pct = $&t
let t = 100*($lsbs[3]/$lsbs[1] - 1)
echo ratio_dev_pct = $&t
.endc
.end
