docslice stage2 bench: gain from P1-P2 to o1 at the trip (DR6)
* draft
.include $ROOT/cells/bias.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/stage2.spice
.include $ROOT/cells/outbuf.spice

vdd   vdd  0  {vdd}
ib    0    ibias 10u
rib   ibias 0  10meg
cib   ibias 0  0.2p
xb    vdd 0 ibias nb pb bias

vip   sp  0  dc 1.0 ac 1
vin   sn  0  dc 1.0
rip   sp  inp 1k
rin   sn  inn 1k

xpa   vdd 0 inp inn nb D1 D2 P1 P2 S preamp
xs2   vdd 0 P1 P2 nb o1 stage2
xob   vdd 0 o1 out outbuf
cl    out 0 2f

.control
save v(o1) v(xob.ob) v(P1) v(P2) v(out) v(D1) v(D2) v(S)
* coarse sweep of inp across the trip
dc vip 0.97 1.03 50u
let d = v(xob.ob) - v(o1)
let n = length(d)
let k = 0
let kc = -1
while k < n - 1
  if kc < 0
    if d[k] * d[k+1] <= 0
      let kc = k
    end
  end
  let k = k + 1
end
let vsw = v(sp)
let vtr = vsw[kc] + 50u * d[kc] / (d[kc] - d[kc+1])
let outlo = v(out)[0]
let outhi = v(out)[n-1]
echo "dbg: coarse trip at vip $&vtr index $&kc out(-30mV) $&outlo out(+30mV) $&outhi"
.endc
.end
