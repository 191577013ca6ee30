fbratio bench: current returned by the tail feedback against the shunt current
* ============================================================================
* fbratio.sp : tail-feedback return against shunt and sense current
* ============================================================================
* The top cell built from its leaves, as in the tailfb bench, with ammeters
* in the shunt cell's S port (shunts, sense copies and their p-well) and in
* its feedback sink fbn. Both enter S, so the pair keeps I0 when they are
* equal. The offset servo holds the inputs at the trip. Codes +0, +63 and
* -63 (levels 64, 127, 0) at -40, 27 and 125 C, CM 1.0 V.
* Figures: return_err_pct = 100 x (I(fbn) / I(S port) - 1), 9 values
* (levels 64, 127, 0 at each temperature in turn).
* ============================================================================
.param cm=1.0
.include $ROOT/benches/sources.inc
xbias vdd 0 ibias nb    bias
xtsw  vdd 0 inp inn vcm test clk drvoff testsw
xpre  vdd 0 inp inn nb D1 D2 P1 P2 S preamp
xsh   vdd 0 D1 D2 Ssh G1 G2 nb fb shunt
xdac  vdd 0 S nb c6 c5 c4 c3 c2 c1 c0 G1 G2 dac
xs2   vdd 0 P1 P2 nb o1 stage2
xob   vdd 0 o1 out outbuf
xff   clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
eobs  obs 0 xob.ob 0 1

* ---------------------------------------------------------------- ammeters
vash  S   Ssh dc 0
vafb  S   fb  dc 0
.save i(vash) i(vafb) v(S) v(D1) v(D2) v(xsh.F)

.control
alter vkserv dc = 1
foreach tc -40 27 125
  option temp = $tc
  foreach lvl 64 127 0
    alter vlvl dc = $lvl
    op
    * vash carries S -> Ssh, the shunt cell's current leaves it upwards
    let ish = -i(vash)
    let ifb = i(vafb)
    let t = 100*(ifb/ish - 1)
    let a = ish*1e6
    let b = ifb*1e6
    let vs = v(S)
    let vd = v(D1)
    let vf = v(xsh.F)
    echo dbg temp $tc level $lvl i_shunt_cell_ua $&a i_fbn_ua $&b S $&vs D1 $&vd F $&vf
    echo return_err_pct = $&t
    destroy all
  end
end
.endc
.end
