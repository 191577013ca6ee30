drift bench: trim at 27 C by the SAR's rule, offset at -40 and 125 C
* DC at CM 1.0 V, inputs at the common mode. At 27 C the code is found as
* the logic finds it: level i = 0, then for bits 6..0 the trial i + 2^b is
* kept when out is low. This leaves the offset in [0, one step), the same
* residual as the product's search, so the whole step counts in the drift.
* The offset servo of the fixture then gives the offset at that level at
* -40 and 125 C, and the untrimmed offset (mean of the +0 and -0 levels)
* at 27 C.
* Servo check after every servo point, at its temperature: with the servo
* open, out must lie below vdd/2 at the offset - 0.1 mV and above it at
* + 0.1 mV, or the run is void (an unknown vector is an ngspice error).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd)

.control
* operating points go straight to gmin stepping: the direct Newton start
* never converged on the whole circuit, and skipping it took a quarter
* off each point (design notes 1.28)
option noopiter
* KLU: the same figures as Sparse to 0.000003 mV (design notes 1.29)
option klu
option temp = 27
op
let vd = v(vdd)
set vsup_v = "$&vd"
let t = v(vdd)/2
set vh = "$&t"
let t = v(inp)
set cmv = "$&t"
destroy all
set nbad = 0

* ---- untrimmed offset, servo on, levels 63 and 64
alter vkserv dc = 1
dc vlvl 63 64 1
set dcplot = "$curplot"
let off = 1000*(v(inp) - v(inn))
let ou = (off[0] + off[1])/2
echo offset_untrimmed_mv = $&ou
set offu = "$&ou"

* ---- servo check at both levels
alter vkserv dc = 0
let k = 0
while k lt 2
  let lv = 63 + k
  alter vlvl dc = lv
  let t = v(inp)[k] - 50e-6
  alter vinp dc = t
  let t = v(inn)[k] + 50e-6
  alter vinn dc = t
  op
  let t = v(out) lt $vh
  set oklo = "$&t"
  destroy $curplot
  setplot $dcplot
  let t = v(inp)[k] + 50e-6
  alter vinp dc = t
  let t = v(inn)[k] - 50e-6
  alter vinn dc = t
  op
  let t = v(out) gt $vh
  set okhi = "$&t"
  destroy $curplot
  setplot $dcplot
  if $oklo + $okhi lt 2
    let t = $nbad + 1
    set nbad = "$&t"
    echo dbg servo check failed at level $&lv 27 C out_low_ok $oklo out_high_ok $okhi
  end
  let k = k + 1
end
destroy all
alter vinp dc = $cmv
alter vinn dc = $cmv

* ---- successive approximation at 27 C, servo off
alter vkserv dc = 0
set lvl = 0
foreach bit 64 32 16 8 4 2 1
  let t = $lvl + $bit
  set trial = "$&t"
  alter vlvl dc = $trial
  op
  let o = v(out)
  if o lt $vsup_v/2
    set lvl = $trial
  end
  destroy all
end
if $lvl ge 64
  let t = $lvl - 64
  set code = "+$&t"
else
  let t = 63 - $lvl
  set code = "-$&t"
end

* ---- offset at the trimmed level: 27 C, then the two ends
alter vlvl dc = $lvl
foreach tc 27 -40 125
  option temp = $tc
  alter vinp dc = $cmv
  alter vinn dc = $cmv
  alter vkserv dc = 1
  op
  let d = v(inp) - v(inn)
  set dv = "$&d"
  let o = 1000*d
  set offt = "$&o"
  destroy all
  if $tc eq 27
    set off27 = $offt
    echo trim: level $lvl code $code offset untrimmed $offu mV, trimmed $off27 mV at 27 C
    echo offset_room_mv = $off27
  else
    echo offset_ends_mv = $offt
  end
  if $tc eq -40
    set offc = $offt
  end

  * ---- servo check at this temperature
  alter vkserv dc = 0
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
    echo dbg servo check failed at level $lvl $tc C out_low_ok $oklo out_high_ok $okhi
  end
end
echo dbg drift from 27 C: cold $offc hot $offt against $off27
echo dbg servo checks failed $nbad
if $nbad gt 0
  let void = servo_check_failed
end
.endc
.end
