stage2 bench: small-signal gain of the second stage at the trip point
* The whole comparator with the DC fixture's sources, code +0. The offset
* servo holds o1 at mid-supply, the trip point, and an AC run from inp gives
* gain = abs(v(o1) / (v(P2) - v(P1))) at 1 Hz, the differential gain of
* stage 2 loaded by the inverter. The servo closes the outer loop but does
* not enter this ratio of two inner nodes. CM 0.9 and 1.1 V.
* Servo check at each common mode: with the servo open, out must lie below
* vdd/2 at the trip - 0.1 mV and above it at + 0.1 mV, or the run is void
* (an unknown vector is an ngspice error).
* Figures: gain (2 values, CM 0.9 then 1.1).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(xdut.o1) v(xdut.P1) v(xdut.P2) v(inp) v(inn) v(out) v(vdd)

.control
op
let t = v(vdd)/2
set vh = "$&t"
destroy all
set nbad = 0
alter @vinp[acmag] = 1
foreach vc 0.9 1.1
  alter vinp dc = $vc
  alter vinn dc = $vc
  alter vcmx dc = $vc
  alter vkserv dc = 1

  * ---- trip point, servo closed
  op
  let t = v(inp) - v(inn)
  set dv = "$&t"
  destroy all

  * ---- gain at the same operating point
  ac dec 5 1 10
  let a = abs(v(xdut.o1)/(v(xdut.P2) - v(xdut.P1)))
  let a0 = a[0]
  echo gain = $&a0
  destroy all

  * ---- servo check
  alter vkserv dc = 0
  let t = $vc + ($dv - 1e-4)/2
  alter vinp dc = t
  let t = $vc - ($dv - 1e-4)/2
  alter vinn dc = t
  op
  let t = v(out) lt $vh
  set oklo = "$&t"
  destroy all
  let t = $vc + ($dv + 1e-4)/2
  alter vinp dc = t
  let t = $vc - ($dv + 1e-4)/2
  alter vinn dc = t
  op
  let t = v(out) gt $vh
  set okhi = "$&t"
  destroy all
  if $oklo + $okhi lt 2
    let t = $nbad + 1
    set nbad = "$&t"
    echo dbg servo check failed at cm $vc out_low_ok $oklo out_high_ok $okhi
  end
  echo dbg cm $vc trip $dv
end
echo dbg servo checks failed $nbad
if $nbad gt 0
  let void = servo_check_failed
end
.endc
.end
