tailfb bench: loop gain of the tail-current feedback, Tian probe
* The top cell built from its leaves, with the shunt cell's feedback sink fbn
* on its own node fb and a Tian probe between fb and the tail S: vz in
* series (v(S) - v(fb)) and iz into S. Two AC runs per code (vz, then iz)
* are written for benches/tailfb_post.py, which forms the loop gain
* T = (Tv Ti - 1)/(Tv + Ti + 2) and prints its peak magnitude. Codes +0, +63
* and -63 (levels 64, 127, 0); inputs at the trip point found by the offset
* servo, which is then opened. Servo check at each level: with the servo
* open, out must lie below vdd/2 at the trip - 0.1 mV and above it at
* + 0.1 mV, or the run is void (an unknown vector is an ngspice error).
.param cm=1.0
.include $ROOT/benches/sources.inc
xbias vdd 0 ibias nb    bias
xtsw  vdd 0 inp inn vcm test clk drvoff testsw
xpre  vdd 0 inp inn nb D1 D2 P1 P2 S preamp
xsh   vdd 0 D1 D2 S G1 G2 nb fb shunt
xdac  vdd 0 S nb c6 c5 c4 c3 c2 c1 c0 G1 G2 dac
xs2   vdd 0 P1 P2 nb o1 stage2
xob   vdd 0 o1 out outbuf
xff   clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
eobs  obs 0 xob.ob 0 1

* probe
vz    S   fb  dc 0 ac 0
iz    0   S   dc 0 ac 0
.save v(S) v(fb) i(vz) v(inp) v(inn) v(vcms) v(out) v(vdd)

.control
op
let t = v(vcms)
set cmv = "$&t"
let t = v(vdd)/2
set vh = "$&t"
destroy all
set nbad = 0
foreach lvl 64 127 0
  alter vlvl dc = $lvl
  alter vinp dc = $cmv
  alter vinn dc = $cmv
  alter vkserv dc = 1
  op
  let t = v(inp) - v(inn)
  set dv = "$&t"
  destroy all
  alter vkserv dc = 0

  * ---- servo check
  let t = $cmv + ($dv - 1e-4)/2
  alter vinp dc = t
  let t = $cmv - ($dv - 1e-4)/2
  alter vinn dc = t
  op
  let t = v(out) lt $vh
  set oklo = "$&t"
  destroy all
  let t = $cmv + ($dv + 1e-4)/2
  alter vinp dc = t
  let t = $cmv - ($dv + 1e-4)/2
  alter vinn dc = t
  op
  let t = v(out) gt $vh
  set okhi = "$&t"
  destroy all
  if $oklo + $okhi lt 2
    let t = $nbad + 1
    set nbad = "$&t"
    echo dbg servo check failed at level $lvl out_low_ok $oklo out_high_ok $okhi
  end

  * ---- probe runs at the trip
  let t = $cmv + $dv/2
  alter vinp dc = t
  let t = $cmv - $dv/2
  alter vinn dc = t
  alter @vz[acmag] = 1
  alter @iz[acmag] = 0
  ac dec 20 1k 10g
  wrdata tian_v$lvl v(S) v(fb) i(vz)
  destroy all
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 20 1k 10g
  wrdata tian_i$lvl v(S) v(fb) i(vz)
  destroy all
  echo dbg level $lvl trip $dv
end
echo dbg servo checks failed $nbad
if $nbad gt 0
  let void = servo_check_failed
end
.endc
.end
