stage2 bench: small-signal gain of the second stage at the trip point
* The whole comparator with the DC fixture's sources, code +0. The offset
* servo holds o1 at mid-supply, the trip point, and an AC run from inp gives
* gain = abs(v(o1) / (v(P2) - v(P1))) at 1 Hz, the differential gain of
* stage 2 loaded by the inverter. The servo closes the outer loop but does
* not enter this ratio of two inner nodes. CM 0.9 and 1.1 V.
* Figures: gain (2 values, CM 0.9 then 1.1).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(xdut.o1) v(xdut.P1) v(xdut.P2)

.control
alter vkserv dc = 1
alter @vinp[acmag] = 1
foreach vc 0.9 1.1
  alter vinp dc = $vc
  alter vinn dc = $vc
  alter vcmx dc = $vc
  ac dec 5 1 10
  let a = abs(v(xdut.o1)/(v(xdut.P2) - v(xdut.P1)))
  let a0 = a[0]
  echo gain = $&a0
  let o = real(v(xdut.o1))
  destroy all
end
.endc
.end
