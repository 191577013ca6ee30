trim bench: offset at each of the 128 levels of the trim code
* DC at CM 1.0 V. The offset servo of the fixture closes a loop from o1 back
* to the differential input (1 V/V), so each DC point sits at the trip point
* and v(inp) - v(inn) is the offset there. One sweep of the level index
* i = 0..127 (i >= 64: sign 0, magnitude i-64; i < 64: sign 1, magnitude
* 63-i) gives all 128 offsets. The offset falls as i rises; a step is
* offset(i) - offset(i+1), and one of the wrong sign is a reversal. The
* centre of the code is the mean of the offsets at +0 and -0 (i = 64, 63).
* level_offset_mv gives the offset at each level from the centre, in level
* order, for the datasheet's transfer.
* Servo check at every eighth level (0, 8, .., 120), at the centre levels
* 63 and 64 and at 127: with the servo open, out must lie below vdd/2 at the
* offset - 0.1 mV and above it at + 0.1 mV, or the run is void (an unknown
* vector is an ngspice error). The check guards against a servo that holds
* the wrong node (design notes 1.16), an error that shows at every level;
* each open-loop point falls back on true gmin stepping, and checking all
* 128 levels took three quarters of the bench's time (design notes 1.29).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd)

.control
* operating points go straight to gmin stepping: the direct Newton start
* never converged on the whole circuit, and skipping it took a quarter
* off each point (design notes 1.28)
option noopiter
* KLU: the same figures as Sparse to 0.000003 mV, in about two thirds of
* the time (design notes 1.29)
option klu
alter vkserv dc = 1
dc vlvl 0 127 1
set dcplot = "$curplot"
let off = 1000*(v(inp) - v(inn))
let t = v(vdd)[0]/2
set vh = "$&t"

* ---- servo check, servo open, two ops a checked level
alter vkserv dc = 0
let nbad = 0
let nchk = 0
foreach kk 0 8 16 24 32 40 48 56 63 64 72 80 88 96 104 112 120 127
  let k = $kk
  let nchk = nchk + 1
  alter vlvl dc = k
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
    let nbad = nbad + 1
    echo dbg servo check failed at level $&k out_low_ok $oklo out_high_ok $okhi
  end
end
if nbad gt 0
  let void = servo_check_failed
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
let k = 0
while k < 128
  let o = off[k] - centre
  echo level_offset_mv = $&o
  let k = k + 1
end
echo dbg offset_centre_mv $&centre
echo dbg servo checks failed $&nbad of $&nchk levels
.endc
.end
