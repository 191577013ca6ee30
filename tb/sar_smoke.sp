docslice_ctrl smoke test: SAR search in d_cosim against an ideal comparator
* ============================================================================
* sar_smoke.sp : trim logic in d_cosim against an ideal comparator
* ============================================================================
* Run from the project root after `make logic` (or `make smoke`). The ideal
* comparator gives comp = 1 above a planted level: 37 for the first search,
* 100 for the second. Level 5 is then shifted in on sdi and loaded. Clock
* 10 MHz, rising at n x 100 ns; inputs change between the rising edges.
* ============================================================================
.param vdd=1.8

vdd  vdd 0 {vdd}

* ---------------------------------------------------------------- stimulus
vclk   clk_a   0 pulse(0 {vdd} 0 1n 1n 49n 100n)
vrst   rst_a   0 pwl(0 0 0.45u 0 0.451u {vdd})
vtest  test_a  0 pwl(0 {vdd} 36u {vdd} 36.001u 0)
vstart start_a 0 pwl(0 0 1.05u 0 1.051u {vdd} 1.25u {vdd} 1.251u 0
+                    20.05u 0 20.051u {vdd} 20.25u {vdd} 20.251u 0
+                    38.65u 0 38.651u {vdd} 38.85u {vdd} 38.851u 0)
* sm(5) = 1111010 on the edges 38.0 .. 38.6 us
vsdi   sdi_a   0 pwl(0 0 37.95u 0 37.951u {vdd} 38.35u {vdd} 38.351u 0
+                    38.45u 0 38.451u {vdd} 38.55u {vdd} 38.551u 0)
vplant plant   0 pwl(0 37 17u 37 17.001u 100)

* ---------------------------------------------------------------- bridges
* one threshold, so no x reaches Icarus
ain  [clk_a rst_a test_a start_a sdi_a cmp_a] [clk rst_n test start sdi comp] abr
.model abr adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

aout [c6 c5 c4 c3 c2 c1 c0 sdo done] [a6 a5 a4 a3 a2 a1 a0 sdo_a done_a] dbr
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10p t_fall=10p

* ---------------------------------------------------------------- logic
actrl [clk rst_n test start sdi comp] [c6 c5 c4 c3 c2 c1 c0 sdo done] mctrl
.model mctrl d_cosim simulation="ivlng" delay=1n
+ sim_args=["build/logic/docslice_ctrl_cosim.vvp"]

* ---------------------------------------------------------------- ideal comparator
* level of the code: sign set -> 63 - m, clear -> 64 + m
bmag mag 0 v = 32*(v(a5) > {vdd/2}) + 16*(v(a4) > {vdd/2}) + 8*(v(a3) > {vdd/2})
+            + 4*(v(a2) > {vdd/2}) + 2*(v(a1) > {vdd/2}) + (v(a0) > {vdd/2})
bidx idx 0 v = (v(a6) > {vdd/2}) ? (63 - v(mag)) : (64 + v(mag))
bcmp cmp_a 0 v = (v(idx) > v(plant) + 0.5) ? {vdd} : 0

.save v(idx) v(done_a) v(sdo_a)

.control
set num_threads=1
tran 10n 41u
meas tran lvl1  find v(idx)    at=18u
meas tran done1 find v(done_a) at=18u
meas tran lvl2  find v(idx)    at=35u
meas tran done2 find v(done_a) at=35u
meas tran lvl3  find v(idx)    at=40u
let ok1 = abs(lvl1 - 37) lt 0.5 and done1 gt 0.9
let ok2 = abs(lvl2 - 100) lt 0.5 and done2 gt 0.9
let ok3 = abs(lvl3 - 5) lt 0.5

* shift-out after the first search: done rises at 15.1 us, sdo MSB first
* between the rising edges; sm(37) = 1011010
let want = 0*vector(7)
let want[0] = 1
let want[2] = 1
let want[3] = 1
let want[5] = 1
let got = vector(7)
set k = 0
while $k < 7
  let t = 15.15e-6 + $k*100e-9
  set at = "$&t"
  meas tran sbit find v(sdo_a) at=$at
  let got[$k] = sbit gt 0.9
  let t = $k + 1
  set k = "$&t"
end
let ok4 = vecmax(abs(got - want)) lt 0.5

if ok1 and ok2 and ok3 and ok4
  echo "smoke: PASS"
else
  echo smoke: FAIL levels $&lvl1 $&lvl2 want 37 100, done $&done1 $&done2, loaded $&lvl3 want 5, sdo $&got
end
quit
.endc
.end
