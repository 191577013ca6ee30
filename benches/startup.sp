startup bench: power-up and test-mode entry and exit of the whole circuit
* Transient from 0 V. The supply ramps from 0 V to vdd in 1 us (fast) and,
* in a second run, in 100 us (slow). Every source of the receiver and the
* logic ramps with it: the 10 uA bias (10 MOhm || 0.2 pF on the pin), vcm
* and the inputs (CM 1.0 V, +10 mV or -10 mV apart, each through 1 kOhm),
* and the hd buffers that drive test, the clock (10 MHz) and the code +0.
* The clock runs from the start of the fast run, and from the end of the
* ramp in the slow one: 2000 clock edges on the ramp would triple its run
* time, and with test = 0 the clock reaches only gates. Three events
* follow one another, 6 us apart:
*   up     the supply reaches vdd          test = 0
*   enter  test rises, 6 us after up       test = 1
*   leave  test falls, 6 us after enter    test = 0, to the end 6 us on
* Settling time: 5 us. After the fast ramp the bias charges the mirror
* gates through the pin filter for some us: 5 us after up, idd is still
* 1.1 % (tt) to 2.5 % (ss) low. From 5 us after each event until 50 ns
* before the next one (or the end), startup_post.py requires
*   out     above 0.9 vdd with +10 mV, below 0.1 vdd with -10 mV; not
*           judged in test mode, where the switches short the inputs
*   gs      v(xdut.xtsw.gs) - v(vcm), averaged over each clock period
*           (the pump's edges dip it for a few ns), above 0.9 vdd with
*           test = 1, within 0.1 V of zero with test = 0. Pumped, it sits
*           at 0.93 (ff) to 0.95 (ss) vdd; a test edge with no clock
*           lifts it to 0.74 to 0.88 vdd (tt)
*   idd     i(vidd) averaged over the clock period from 5 us after the
*           event, within 5 % (and 1 uA) of its steady value, the same
*           average over the last period of the run (test = 0) or of the
*           test-mode hold (test = 1); the steady value above 50 uA (a
*           started core draws well over 100 uA)
* and counts each event that misses one of them as a failure.
* Each run writes startup_RAMP_SIGN (RAMP 1 or 100 us, SIGN p or m).
* Figures: failures (one value over the four runs).
.param cm=1.0
.include $ROOT/cells/docslice.spice

* ---------------------------------------------------------------- supply
vsup   vdd   0     dc 0 pwl(0 0 1u {vdd})
* the deck's vdd and cm, read back by the control section
vdref  dref  0     dc {vdd}
rdref  dref  0     1meg
vcref  cref  0     dc {cm}
rcref  cref  0     1meg
vidd   vdd   vdda  0

* ---------------------------------------------------------------- sources
ibias  vdd   ibias dc 0 pwl(0 0 1u 10u)
ribias ibias 0     10meg
cibias ibias 0     0.2p
vinp   inps  0     dc 0 pwl(0 0 1u {cm+0.005})
rinp   inps  inp   1k
vinn   inns  0     dc 0 pwl(0 0 1u {cm-0.005})
rinn   inns  inn   1k
vcmx   vcms  0     dc 0 pwl(0 0 1u {cm})
rvcm   vcms  vcm   1k

* ---------------------------------------------------------------- logic
* hd buffers on the ramping supply, as the logic's outputs
vclk   clks  0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
xbclk  clks  0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vtst   tsts  0     dc 0 pwl(0 0 7u 0 7.001u {vdd} 13u {vdd} 13.001u 0)
xbt    tsts  0 0 vdd vdd test sky130_fd_sc_hd__buf_1
xbf6 0 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1
xbf5 0 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbf4 0 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbf3 0 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbf2 0 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbf1 0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbf0 0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- circuit
xdut vdda 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice
xff  clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(dref) v(cref) v(vdd) v(test) v(out) v(vcm) v(xdut.xtsw.gs) i(vidd)
.control
* KLU: the same events as Sparse at ss and ff, every level within 0.1 mV
* (design notes 1.29)
option klu
op
let t = v(dref)
set vd = "$&t"
let t = v(cref)
set vc = "$&t"
destroy all

foreach ramp 1 100
  let t = $ramp*1e-6
  set tr = "$&t"
  let t = ($ramp + 6)*1e-6
  set t1 = "$&t"
  let t = ($ramp + 6.001)*1e-6
  set t1b = "$&t"
  let t = ($ramp + 12)*1e-6
  set t2 = "$&t"
  let t = ($ramp + 12.001)*1e-6
  set t2b = "$&t"
  let t = ($ramp + 18)*1e-6
  set tend = "$&t"
  alter @vsup[pwl] = [ 0 0 $tr $vd ]
  alter @ibias[pwl] = [ 0 0 $tr 10u ]
  alter @vcmx[pwl] = [ 0 0 $tr $vc ]
  if $ramp > 1
    let t = $tr + 50n
  else
    let t = 50n
  end
  set tclk = "$&t"
  alter @vclk[pulse] = [ 0 $vd $tclk 1n 1n 49n 100n ]
  alter @vtst[pwl] = [ 0 0 $t1 0 $t1b $vd $t2 $vd $t2b 0 ]
  foreach dv 0.005 -0.005
    if $dv > 0
      set sign = p
    else
      set sign = m
    end
    let t = $vc + $dv
    set vp = "$&t"
    let t = $vc - $dv
    set vn = "$&t"
    alter @vinp[pwl] = [ 0 0 $tr $vp ]
    alter @vinn[pwl] = [ 0 0 $tr $vn ]
    tran 0.1n $tend 0 20n
    wrdata startup_{$ramp}_{$sign} v(vdd) v(test) v(out) v(xdut.xtsw.gs) v(vcm) i(vidd)
    destroy all
  end
end
.endc
.end
