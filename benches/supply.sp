supply bench: supply current with the clock running, full-scale codes
* Transient. The IP's vdd pin is fed through the ammeter vidd; the bias
* source, the code buffers and the output flip-flop stand for the
* receiver and the logic, and draw from vdd outside it. The clock runs at
* 10 MHz (50 Ohm, 1 ns edges) with test = 0. Each code is run with the
* input at +50 mV and at -50 mV, beyond its trip (about 27 mV either way
* at tt), because stage 2 draws more with o1 low (out high) than with o1
* high. idd is the mean current through vidd from 2 to 4 us, the larger
* of the two states.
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
vinp   inps  0     dc {cm}
rinp   inps  inp   1k
vinn   inns  0     dc {cm}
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

.save v(out) v(vdd) v(vcms) i(vidd) i(vsup)
.control
op
let t = v(vdd)
set vd = "$&t"
let t = v(vcms)
set vc = "$&t"
destroy all

foreach sign 0 1
  let t = $sign*$vd
  alter vsgn dc = t
  set worst = 0
  foreach inmv 50 -50
    let t = $vc + $inmv/2000
    alter vinp dc = t
    let t = $vc - $inmv/2000
    alter vinn dc = t
    tran 0.1n 4u 0 5n
    meas tran idut avg i(vidd) from=2u to=4u
    meas tran itotal avg i(vsup) from=2u to=4u
    meas tran outmean avg v(out) from=2u to=4u
    let t = idut*1e6
    set now = "$&t"
    let t = -itotal*1e6
    echo dbg sign $sign input_mv $inmv idd_ua $now bench_total_ua $&t out_mean_v $&outmean
    if $now > $worst
      set worst = $now
    end
    destroy all
  end
  echo idd_ua = $worst
end
.endc
.end
