dacsettle bench: trim DAC settling after full-scale code steps
* ============================================================================
* dacsettle.sp : G1-G2 settling after code steps, CM 0.9 V
* ============================================================================
* The whole comparator with the DC fixture's sources: inputs both at CM 0.9 V
* through 1 kOhm, 10 uA bias with 10 MOhm || 0.2 pF, clock held low through
* 50 Ohm, out loaded by a flip-flop. The code bits come from PWL sources with
* 1 ns edges through sky130_fd_sc_hd__buf_1, as the logic's outputs drive them.
* Code sequence, 3 us each: +0, +63 at 3 us, -63 at 6 us, +0 at 9 us. The
* sign flip moves only the swap; the other two steps run through all six
* tree levels at once.
* The deck writes v(G1) - v(G2) and the DAC step v(t63) - v(t64) to
* dacsettle_wave.txt (wrdata); benches/dacsettle_post.py reads them. For
* each step the final value of G1 - G2 is its mean over the last 100 ns of
* the step, and the DAC step delta is v(t63) - v(t64) there. settle_ns is
* the time from the code edge until G1 - G2 stays within delta/4 of the
* final value. The slow cold corner at CM 0.9 V is the case where the mux
* switches have the least gate drive.
* Figures: settle_ns (+0 -> +63, +63 -> -63, -63 -> +0).
* ============================================================================
.include $ROOT/cells/docslice.spice

* ---------------------------------------------------------------- sources
vsup   vdd   0     {vdd}
ibias  vdd   ibias dc 10u
ribias ibias 0     10meg
cibias ibias 0     0.2p
vinp   inps  0     dc 0.9
rinp   inps  inp   1k
vinn   inns  0     dc 0.9
rinn   inns  inn   1k
vcmx   vcms  0     dc 0.9
rvcm   vcms  vcm   1k
vclk   clks  0     dc 0
rclk   clks  clk   50
vtest  test  0     dc 0

* ---------------------------------------------------------------- code
* sign: 1 from 6 us to 9 us; magnitude bits: 63 from 3 us to 9 us
vb6 b6 0 pwl(0 0 6u 0 6.001u {vdd} 9u {vdd} 9.001u 0)
vb5 b5 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
vb4 b4 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
vb3 b3 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
vb2 b2 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
vb1 b1 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
vb0 b0 0 pwl(0 0 3u 0 3.001u {vdd} 9u {vdd} 9.001u 0)
xbf6 b6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1
xbf5 b5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbf4 b4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbf3 b3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbf2 b2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbf1 b1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbf0 b0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- comparator
xdut vdd 0 inp inn vcm ibias test clk c6 c5 c4 c3 c2 c1 c0 out drvoff docslice
xff  clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(xdut.g1) v(xdut.g2) v(xdut.xdac.t63) v(xdut.xdac.t64)

.control
tran 1n 12u 0 5n
let d = v(xdut.g1) - v(xdut.g2)
let dstep = v(xdut.xdac.t63) - v(xdut.xdac.t64)
wrdata dacsettle_wave.txt d dstep
.endc
.end
