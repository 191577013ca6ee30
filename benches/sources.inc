* sources.inc : supply, bias, inputs, clock, test and code sources
* Sources as the receiver presents them: inputs through 1 kOhm, the 10 uA bias
* with 10 MOhm || 0.2 pF, the clock through 50 Ohm (held low at DC), the code
* bits through hd buffers as the logic's outputs would drive them. Nodes for
* the comparator: vdd, inp, inn, vcm, ibias, test, clk, c6..c0; out is the
* comparator's output, read by the offset servo.
vsup   vdd   0     {vdd}
ibias  vdd   ibias dc 10u
ribias ibias 0     10meg
cibias ibias 0     0.2p
vinp   inpa  0     dc {cm}
esvp   inps  inpa  sv 0 0.5
rinp   inps  inp   1k
vinn   inna  0     dc {cm}
esvn   inns  inna  sv 0 -0.5
rinn   inns  inn   1k
* offset servo, off unless a bench sets vkserv: the differential sv follows
* the output buffer's inverter (obs, a copy of its output ob made by the
* includer), so with vkserv at 1 V/V the DC solution sits where ob is at
* mid-supply, next to the buf_2's threshold: the gain from the input to ob
* puts the two within a few uV at the input. A servo on o1 at vdd/2 missed
* the digital trip by more than 0.1 mV at ff -40 C, where the starved
* inverter's threshold lies 0.2 V lower. Servoing ob rather than out keeps
* the loop gain near 1e5: through the buffer it is ~1e7, and each DC point
* fell back on gmin stepping.
vkserv kserv 0     dc 0
bsv    sv    0     v = v(kserv) * (v(vdd)/2 - v(obs))
vcmx   vcms  0     dc {cm}
rvcm   vcms  vcm   1k
vclk   clks  0     dc 0
rclk   clks  clk   50
vtest  test  0     dc 0
* the code of level index v(lvl) = i (i >= 64: sign 0, magnitude i-64;
* i < 64: sign 1, magnitude 63-i), bit by bit at 0 or vdd
vlvl lvl 0 dc 64
bmag mag 0 v = v(lvl) > 63.5 ? v(lvl) - 64 : 63 - v(lvl)
bb6 b6 0 v = v(lvl) > 63.5 ? 0 : v(vdd)
bb5 b5 0 v = v(vdd) * (floor(v(mag)/32 + 1e-6) - 2*floor(v(mag)/64 + 1e-6))
bb4 b4 0 v = v(vdd) * (floor(v(mag)/16 + 1e-6) - 2*floor(v(mag)/32 + 1e-6))
bb3 b3 0 v = v(vdd) * (floor(v(mag)/8 + 1e-6) - 2*floor(v(mag)/16 + 1e-6))
bb2 b2 0 v = v(vdd) * (floor(v(mag)/4 + 1e-6) - 2*floor(v(mag)/8 + 1e-6))
bb1 b1 0 v = v(vdd) * (floor(v(mag)/2 + 1e-6) - 2*floor(v(mag)/4 + 1e-6))
bb0 b0 0 v = v(vdd) * (floor(v(mag) + 1e-6) - 2*floor(v(mag)/2 + 1e-6))
xbf6 b6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1
xbf5 b5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbf4 b4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbf3 b3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbf2 b2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbf1 b1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbf0 b0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
