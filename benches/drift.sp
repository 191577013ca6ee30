drift bench: trim at 27 C by the SAR's rule, offset at -40 and 125 C
* DC at CM 1.0 V, inputs at the common mode. At 27 C the code is found as
* the logic finds it: level i = 0, then for bits 6..0 the trial i + 2^b is
* kept when out is low. This leaves the offset in [0, one step), the same
* residual as the product's search, so the whole step counts in the drift.
* The offset servo of the fixture then gives the offset at that level at
* -40 and 125 C, and the untrimmed offset (mean of the +0 and -0 levels)
* at 27 C.
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd)

.control
option temp = 27
op
let vd = v(vdd)
set vsup_v = "$&vd"
destroy all

* ---- untrimmed offset, servo on, levels 63 and 64
alter vkserv dc = 1
dc vlvl 63 64 1
let off = 1000*(v(inp) - v(inn))
let ou = (off[0] + off[1])/2
echo offset_untrimmed_mv = $&ou
set offu = "$&ou"
destroy all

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
alter vkserv dc = 1
alter vlvl dc = $lvl
op
let o27 = 1000*(v(inp) - v(inn))
set off27 = "$&o27"
echo trim: level $lvl code $code offset untrimmed $offu mV, trimmed $off27 mV at 27 C
destroy all
option temp = -40
op
let oc = 1000*(v(inp) - v(inn))
echo offset_ends_mv = $&oc
set offc = "$&oc"
destroy all
option temp = 125
op
let oh = 1000*(v(inp) - v(inn))
echo offset_ends_mv = $&oh
echo dbg drift from 27 C: cold $offc hot $&oh against $off27
.endc
.end
