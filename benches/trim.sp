trim bench: offset at each of the 128 levels of the trim code
* DC. For each level index i = 0..127 (i >= 64: sign 0, magnitude i-64;
* i < 64: sign 1, magnitude 63-i) the code is set on the hd buffers and the
* input offset (the differential input at which out changes) is found by
* bisection with the common mode at 1.0 V. The offset falls as i rises; a
* step is offset(i) - offset(i+1), and one of the wrong sign is a reversal.
* The centre of the code is the mean of the offsets at +0 and -0 (i = 64, 63).
* Figures: reach_pos_mv, reach_neg_mv (magnitudes from the centre),
* reversals, step_mv (127 values).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(out) v(vdd) v(vcms)
.control
op
let t = v(vdd)
set vd = "$&t"
let t = v(vcms)
set cm = "$&t"
destroy all
set lvl = 0
set trips = ( )
set prev = 0
while $lvl < 128
  * ---- code of level lvl onto the bit sources
  if $lvl >= 64
    let c = $lvl - 64
    alter vb6 dc = 0
  else
    let c = 63 - $lvl
    alter vb6 dc = $vd
  end
  let b = c - 2*floor(c/2)
  alter vb0 dc = b*$vd
  let c = floor(c/2)
  let b = c - 2*floor(c/2)
  alter vb1 dc = b*$vd
  let c = floor(c/2)
  let b = c - 2*floor(c/2)
  alter vb2 dc = b*$vd
  let c = floor(c/2)
  let b = c - 2*floor(c/2)
  alter vb3 dc = b*$vd
  let c = floor(c/2)
  let b = c - 2*floor(c/2)
  alter vb4 dc = b*$vd
  let c = floor(c/2)
  let b = c - 2*floor(c/2)
  alter vb5 dc = b*$vd
  * ---- bisection window: whole range first, then next to the last offset
  set again = 1
  if $lvl = 0
    set lo = -0.06
    set hi = 0.06
    set nit = 18
  else
    let t = $prev - 0.002
    set lo = "$&t"
    let t = $prev + 0.001
    set hi = "$&t"
    set nit = 13
  end
  while $again > 0
    set k = 0
    while $k < $nit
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
    set again = 0
    * a trip at the window's edge: search the whole range again
    if $nit = 13
      if abs($trip - $prev + 0.002) < 5e-6
        set again = 1
      end
      if abs($trip - $prev - 0.001) < 5e-6
        set again = 1
      end
      if $again > 0
        set lo = -0.06
        set hi = 0.06
        set nit = 18
      end
    end
  end
  set trips = ( $trips $trip )
  set prev = $trip
  let t = $lvl + 1
  set lvl = "$&t"
end
* ---- figures
let off = vector(128)
set k = 0
while $k < 128
  let t = $k + 1
  set kk = "$&t"
  let off[$k] = $trips[$kk]*1000
  set k = "$&t"
end
let centre = (off[63] + off[64])/2
let rp = maximum(off) - centre
let rn = centre - minimum(off)
echo reach_pos_mv = $&rp
echo reach_neg_mv = $&rn
let nrev = 0
set k = 0
while $k < 127
  let t = $k + 1
  set kk = "$&t"
  let st = off[$k] - off[$kk]
  echo step_mv = $&st
  if st <= 0
    let nrev = nrev + 1
  end
  set k = $kk
end
echo reversals = $&nrev
echo dbg offset_centre_mv $&centre
.endc
.end
