function bench: trim search by the logic in d_cosim, then trip points at c-1, c, c+1
* ============================================================================
* function.sp : whole circuit in tester mode, trim logic in d_cosim
* ============================================================================
* Needs `make logic` (build/logic/function_cosim.vvp). Clock n rises at
* n x 100 ns; the tester's clock numbers are in tb/function_tester.sv.
*   0.5-17 us    test = 1, drivers released: the sources sit 20 mV apart
*                through 1 MOhm, so only a shorting test switch trims right
*   1.0-15.0 us  search, 7 decisions of 20 clocks; 15.0-15.7 us shift-out
*   W = 18.5, 30.5, 42.5 us, window k at level i_sar - 1 + k (loaded at W - 1.3 us):
*                vd = -span until W + 0.5 us, up to +span at W + 4.5 us, held,
*                down to -span from W + 5 to W + 9 us (1 mV/us; at 0.5 mV/us
*                over 8 us the offsets were within 0.01 mV, design notes 1.28)
* The offset is the trip point of the input difference (the mean of the up
* and down crossings, which cancels the comparator's lag). It falls as the
* level rises. The deck writes the sar level, its counts and the three
* window offsets to function_windows.txt; benches/function_post.py picks
* the optimum level and prints code_error_lsb, offset_trimmed_mv and
* wrong_decisions.
* ============================================================================
.param cm=1.0
.param span=4m
.include $ROOT/cells/docslice.spice

* ---------------------------------------------------------------- supply, bias, common mode
vsup   vdd    0      {vdd}
ibias  vdd    ibias  dc 10u
ribias ibias  0      10meg
cibias ibias  0      0.2p
vcmx   vcms   0      dc {cm}
rvcm   vcms   vcm    1k

* ---------------------------------------------------------------- clock, 10 MHz through 50 Ohm
vclk   clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk   clks   clk    50

* ---------------------------------------------------------------- input drivers
* 1 kOhm while drvoff = 0, released to 1 MOhm while drvoff = 1
vinp   inps   0      pwl(0 {cm+10m} 15.5u {cm+10m} 15.6u {cm-span/2}
+ 19u {cm-span/2} 23u {cm+span/2} 23.5u {cm+span/2} 27.5u {cm-span/2}
+ 31u {cm-span/2} 35u {cm+span/2} 35.5u {cm+span/2} 39.5u {cm-span/2}
+ 43u {cm-span/2} 47u {cm+span/2} 47.5u {cm+span/2} 51.5u {cm-span/2})
vinn   inns   0      pwl(0 {cm-10m} 15.5u {cm-10m} 15.6u {cm+span/2}
+ 19u {cm+span/2} 23u {cm-span/2} 23.5u {cm-span/2} 27.5u {cm+span/2}
+ 31u {cm+span/2} 35u {cm-span/2} 35.5u {cm-span/2} 39.5u {cm+span/2}
+ 43u {cm+span/2} 47u {cm-span/2} 47.5u {cm-span/2} 51.5u {cm+span/2})
* the switch is on while its control, -v(drvoff), is above -vdd/2
sdrvp  inps   inp    0 drvoff swdrv
sdrvn  inns   inn    0 drvoff swdrv
.model swdrv sw vt={-vdd/2} vh=0.1 ron=1k roff=1meg

* ---------------------------------------------------------------- device under test
xdut vdd 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice
xff  clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- logic and tester
* One threshold: a band between in_low and in_high passes x to Icarus, and
* Verilog takes 0 -> x -> 1 for two rising edges.
aclk   [clk out] [dclk dcomp] abr
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
* An output that lands more than its delay inside an accepted step makes
* d_cosim cut the step back, and a cut step that is shortened again leaves
* ngspice behind Icarus: the shim then prints a time-reversal error (seen at
* ff with 100 ps). The 1 ns delay, a flop and its wire, avoids most cuts.
afun   [dclk dcomp] [d6 d5 d4 d3 d2 d1 d0 dtest s6 s5 s4 s3 s2 s1 s0 p2 p1 p0] mfun
.model mfun d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/logic/function_cosim.vvp"]

* code and test leave the logic as a synthesised block's outputs would
acode  [d6 d5 d4 d3 d2 d1 d0 dtest] [b6 b5 b4 b3 b2 b1 b0 bt] dbr
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
xbf6   b6 0 0 vdd vdd c6   sky130_fd_sc_hd__buf_1
xbf5   b5 0 0 vdd vdd c5   sky130_fd_sc_hd__buf_1
xbf4   b4 0 0 vdd vdd c4   sky130_fd_sc_hd__buf_1
xbf3   b3 0 0 vdd vdd c3   sky130_fd_sc_hd__buf_1
xbf2   b2 0 0 vdd vdd c2   sky130_fd_sc_hd__buf_1
xbf1   b1 0 0 vdd vdd c1   sky130_fd_sc_hd__buf_1
xbf0   b0 0 0 vdd vdd c0   sky130_fd_sc_hd__buf_1
xbft   bt 0 0 vdd vdd test sky130_fd_sc_hd__buf_1

* tester readback: the shifted-out code and the phase, for the checks below
aread  [s6 s5 s4 s3 s2 s1 s0 p2 p1 p0] [r6 r5 r4 r3 r2 r1 r0 q2 q1 q0] dbr

.save v(vdd) v(out) v(inp) v(inn)
+ v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(q2) v(q1) v(q0)

.control
* steps of at most 40 ns (20 ns moved no offset by more than 0.003 mV, design
* notes 1.28); the clock's edges and out's edges set their own
* KLU: the same offsets and codes as Sparse, in about two thirds of the time
* (design notes 1.29)
option klu
tran 10n 52u 0 40n

* ---------------------------------------------------------------- levels
let vh = v(vdd)[0]/2
set vh = "$&vh"
let mag = 32*(v(c5) gt vh) + 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
let dac_level = (v(c6) gt vh)*(63 - mag) + (v(c6) le vh)*(64 + mag)
let mag = 32*(v(r5) gt vh) + 16*(v(r4) gt vh) + 8*(v(r3) gt vh) + 4*(v(r2) gt vh) + 2*(v(r1) gt vh) + (v(r0) gt vh)
let sar_level = (v(r6) gt vh)*(63 - mag) + (v(r6) le vh)*(64 + mag)
let phase = 4*(v(q2) gt vh) + 2*(v(q1) gt vh) + (v(q0) gt vh)
let vd = v(inp) - v(inn)

* ---------------------------------------------------------------- search result
meas tran lv_sar find sar_level at=16.5u
meas tran lv_left find dac_level at=16.5u
meas tran ph_read find phase at=15.9u
let c = floor(lv_sar + 0.5)
set c = "$&c"
let wrong = 0
if abs(lv_left - c) > 0.5
  let wrong = wrong + 1
  echo dbg code left on the dac $&lv_left, shifted out $c
end
if abs(ph_read - 2) > 0.5
  let wrong = wrong + 1
  echo dbg no code captured from sdo, phase $&ph_read
end
echo dbg sar_level $c

* ---------------------------------------------------------------- windows
* Each ramp's output is forced low before it and high after it (the other
* way for the down ramp), so the crossing always exists. A trip outside the
* ramp then lands on its end, fails the end checks and leaves the offset
* unknown: the code error is then given as 127.
let off = vector(3)
let lvw = vector(3)
let clipped = 0
set k = 0
while $k < 3
  let t = 18.5e-6 + 12e-6*$k
  set w = "$&t"
  let t = $c - 1 + $k
  let t = (t lt 0)*0 + (t gt 127)*127 + (t ge 0)*(t le 127)*t
  set want = "$&t"
  let lvw[$k] = $want
  let t = $w + 0.5e-6
  set at = "$&t"
  meas tran lv_win find dac_level at=$at
  if abs(lv_win - $want) > 0.5
    let wrong = wrong + 1
    echo dbg window $k loaded level $&lv_win, intended $want
  end

  * ramp ends: out low, high, low
  let t = $w + 0.45e-6
  set at = "$&t"
  meas tran out_low1 find v(out) at=$at
  let t = $w + 4.95e-6
  set at = "$&t"
  meas tran out_high find v(out) at=$at
  let t = $w + 9.45e-6
  set at = "$&t"
  meas tran out_low2 find v(out) at=$at
  let bad = (out_low1 gt vh) + (out_high lt vh) + (out_low2 gt vh)
  if bad > 0
    let wrong = wrong + bad
    let clipped = clipped + 1
    echo dbg window $k wrong out at the ramp ends $&out_low1 $&out_high $&out_low2
  end

  * trip points
  let t = $w + 0.5e-6
  set t1 = "$&t"
  let t = $w + 4.5e-6
  set t2 = "$&t"
  let t = $w + 5e-6
  set t3 = "$&t"
  let t = $w + 9e-6
  set t4 = "$&t"
  let forced = (time gt $t2)*2*vh + (time gt $t1)*(time le $t2)*v(out)
  let t = $t1 - 0.1e-6
  set from = "$&t"
  let t = $t2 + 0.1e-6
  set to = "$&t"
  meas tran trip_up find vd when forced=$vh rise=1 from=$from to=$to
  let forced = (time le $t3)*2*vh + (time gt $t3)*(time le $t4)*v(out)
  let t = $t3 - 0.1e-6
  set from = "$&t"
  let t = $t4 + 0.1e-6
  set to = "$&t"
  meas tran trip_down find vd when forced=$vh fall=1 from=$from to=$to
  let off[$k] = 500*(trip_up + trip_down)
  let t = 500*(trip_up + trip_down)
  let u = 1000*(trip_up - trip_down)
  echo dbg window $k level $want offset_mv $&t up_minus_down_mv $&u
  let t = $k + 1
  set k = "$&t"
end

* ---------------------------------------------------------------- record
echo sar_level $c > function_windows.txt
echo wrong_decisions $&wrong >> function_windows.txt
echo clipped_windows $&clipped >> function_windows.txt
foreach k 0 1 2
  let t = lvw[$k]
  set lv = "$&t"
  let t = off[$k]
  echo window $k $lv $&t >> function_windows.txt
end
.endc
.end
