testsw bench: residual input difference with the test switches closed
* Transient. The input drivers are released in test mode, so inp and inn
* hang on 1 MOhm sources at vcm + 10 mV and vcm - 10 mV; vcm comes through
* 1 kOhm. The clock runs at 10 MHz (50 Ohm, 1 ns edges) from the start and
* test rises at 0.5 us through an hd buffer. At 2.5 us, where the logic
* takes its first decision, short_mv = 1000 x abs(v(inp) - v(inn)). A dead
* switch leaves close to 20 mV there. Runs at CM 0.9 and 1.1 V; the code is
* +0 (level 64).
* Figures: short_mv (2 values, CM 0.9 then 1.1).
.param cm=0.9
.include $ROOT/cells/docslice.spice

* ---------------------------------------------------------------- sources
vsup   vdd   0     {vdd}
ibias  vdd   ibias dc 10u
ribias ibias 0     10meg
cibias ibias 0     0.2p
vinp   inps  0     dc {cm+0.01}
rinp   inps  inp   1meg
vinn   inns  0     dc {cm-0.01}
rinn   inns  inn   1meg
vcmx   vcms  0     dc {cm}
rvcm   vcms  vcm   1k
vclk   clks  0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clks  clk   50
vtst   tsts  0     pwl(0 0 0.5u 0 0.501u {vdd})
xbt    tsts  0 0 vdd vdd test sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- code +0
xbf6 0 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1
xbf5 0 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbf4 0 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbf3 0 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbf2 0 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbf1 0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbf0 0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- circuit
xdut vdd 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice
xff  clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(inp) v(inn) v(vcm) v(xdut.xtsw.gs) v(test) v(drvoff)
.control
foreach vc 0.9 1.1
  alter vcmx dc = $vc
  let t = $vc + 0.01
  alter vinp dc = t
  let t = $vc - 0.01
  alter vinn dc = t
  tran 0.1n 2.6u 0 2n

  meas tran vpos find v(inp) at=2.5u
  meas tran vneg find v(inn) at=2.5u
  let t = 1000*abs(vpos - vneg)
  echo short_mv = $&t

  * bootstrap: gs - vcm before test, while it pumps up, and at the decision
  foreach at 0.45u 0.6u 1u 2.5u
    meas tran gsnow find v(xdut.xtsw.gs) at=$at
    meas tran cmnow find v(vcm) at=$at
    let t = gsnow - cmnow
    echo dbg cm $vc t $at gs_v $&gsnow gs_minus_vcm_v $&t
  end
  meas tran gsmin min v(xdut.xtsw.gs) from=1u to=2.5u
  meas tran gsmax max v(xdut.xtsw.gs) from=1u to=2.5u
  echo dbg cm $vc gs_min_v $&gsmin gs_max_v $&gsmax from 1 to 2.5 us
  destroy all
end
.endc
.end
