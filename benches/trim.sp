trim bench: offset at each of the 128 levels of the trim code
* DC at CM 1.0 V. The offset servo of the fixture closes a loop from o1 back
* to the differential input (1 V/V), so each DC point sits at the trip point
* and v(inp) - v(inn) is the offset there. One sweep of the level index
* i = 0..127 (i >= 64: sign 0, magnitude i-64; i < 64: sign 1, magnitude
* 63-i) gives all 128 offsets. The offset falls as i rises; a step is
* offset(i) - offset(i+1), and one of the wrong sign is a reversal. The
* centre of the code is the mean of the offsets at +0 and -0 (i = 64, 63).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(o1s) v(vdd)

.control
alter vkserv dc = 1
dc vlvl 0 127 1
let off = 1000*(v(inp) - v(inn))
let outv = v(o1s)
let vd = v(vdd)

* ---- servo check: o1 held within 0.1 V of mid-supply at every level
let nbad = 0
let k = 0
while k < 128
  if abs(outv[k] - vd[k]/2) gt 0.1
    let nbad = nbad + 1
  end
  let k = k + 1
end
if nbad gt 0
  echo dbg servo lost the trip at $&nbad levels
  let bad = off[1000]
end

* ---- figures
let centre = (off[63] + off[64])/2
let rp = off[0] - centre
let rn = centre - off[127]
echo reach_pos_mv = $&rp
echo reach_neg_mv = $&rn
let nrev = 0
let k = 0
while k < 127
  let st = off[k] - off[k+1]
  echo step_mv = $&st
  if st le 0
    let nrev = nrev + 1
  end
  let k = k + 1
end
echo reversals = $&nrev
echo dbg offset_centre_mv $&centre
.endc
.end
