supply bench: supply current with the clock running, full-scale codes
* Transient. The IP's vdd pin is fed through the ammeter vidd; the bias
* source, the code buffers and the output flip-flop stand for the
* receiver and the logic, and draw from vdd outside it. The clock runs at
* 10 MHz (50 Ohm, 1 ns edges) with test = 0. The inputs come through 1 kOhm
* and move symmetrically about the common mode. Each code is run in three
* states:
*   p50, m50  input held at +50 mV and -50 mV, beyond the trip either way
*             (stage 2 draws more with o1 low than with o1 high); 4 us,
*             written from 2 us on
*   trip      the trip is found first by DC bisection (out against vdd/2,
*             16 steps over +-60 mV), then the input ramps from the trip
*             - 0.5 mV to the trip + 0.5 mV between 1 and 11 us, so that o1
*             crosses the output inverter's threshold slowly; 12 us,
*             written from 1 us on.
* Each state's i(vidd) goes to a file (idd_STATE_SIGN) and
* supply_post.py averages it over every window of one clock period
* (100 ns, sliding) and prints the largest average over the three states.
* The trip state's v(out) and v(vdd) go to out_trip_SIGN: supply_post.py
* voids the run when out does not cross vdd/2 upward from 1 us to 12 us,
* for either sign (a failed meas would keep the first sign's value).
* Figures: idd_ua (2 values, +63 then -63).
.param cm=1.0
.include $ROOT/cells/docslice.spice

* ---------------------------------------------------------------- supply
vsup   vdd   0     {vdd}
vidd   vdd   vdda  0

* ---------------------------------------------------------------- sources
ibias  vdd   ibias dc 10u
ribias ibias 0     10meg
cibias ibias 0     0.2p
vinp   inps  0     dc {cm} pwl(0 {cm} 1 {cm})
rinp   inps  inp   1k
vinn   inns  0     dc {cm} pwl(0 {cm} 1 {cm})
rinn   inns  inn   1k
vcmx   vcms  0     dc {cm}
rvcm   vcms  vcm   1k
vclk   clks  0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clks  clk   50
vtest  test  0     dc 0

* ---------------------------------------------------------------- code
* magnitude 63; the sign bit is 0 (+63) or vdd (-63)
vsgn   b6    0     dc 0
xbf6 b6  0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1
xbf5 vdd 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbf4 vdd 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbf3 vdd 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbf2 vdd 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbf1 vdd 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbf0 vdd 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- circuit
xdut vdda 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice
xff  clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(out) v(vdd) v(vcms) i(vidd)
.control
op
let t = v(vdd)
set vd = "$&t"
let t = v(vdd)/2
set half = "$&t"
let t = v(vcms)
set vc = "$&t"
destroy all

foreach sign 0 1
  let t = $sign*$vd
  alter vsgn dc = t

  * ---- held states
  foreach dmv 50 -50
    if $dmv > 0
      set state = p50
    else
      set state = m50
    end
    let t = $vc + $dmv/2000
    set vp = "$&t"
    let t = $vc - $dmv/2000
    set vn = "$&t"
    alter vinp dc = $vp
    alter vinn dc = $vn
    alter @vinp[pwl] = [ 0 $vp 1 $vp ]
    alter @vinn[pwl] = [ 0 $vn 1 $vn ]
    tran 0.1n 4u 2u 5n
    meas tran outmean avg v(out) from=2u to=4u
    echo dbg sign $sign state $state input_mv $dmv out_mean_v $&outmean
    wrdata idd_{$state}_{$sign} i(vidd)
    destroy all
  end

  * ---- trip by bisection of the differential input, +-60 mV
  set lo = -0.06
  set hi = 0.06
  set k = 0
  while $k < 16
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
  let t = $trip*1000
  echo dbg sign $sign trip_mv $&t

  * ---- slow ramp across the trip, 1 mV in 10 us
  let t = $vc + ($trip - 0.0005)/2
  set p0 = "$&t"
  let t = $vc + ($trip + 0.0005)/2
  set p1 = "$&t"
  let t = $vc - ($trip - 0.0005)/2
  set n0 = "$&t"
  let t = $vc - ($trip + 0.0005)/2
  set n1 = "$&t"
  alter vinp dc = $p0
  alter vinn dc = $n0
  alter @vinp[pwl] = [ 0 $p0 1u $p0 11u $p1 12u $p1 ]
  alter @vinn[pwl] = [ 0 $n0 1u $n0 11u $n1 12u $n1 ]
  tran 0.1n 12u 1u 5n

  * out must rise on the ramp: supply_post.py reads it from out_trip_SIGN
  wrdata idd_trip_{$sign} i(vidd)
  wrdata out_trip_{$sign} v(out) v(vdd)
  destroy all
end
.endc
.end
