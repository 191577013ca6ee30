tempcheck bench: option temp moves the kit's nfet_01v8 and res_high_po
* ============================================================================
* tempcheck.sp : device temperature set from .control, one device each
* ============================================================================
* The drift and lsb benches change temperature inside one run with
* `option temp`, so each device model must pick up the new temperature.
* The shunt unit (nfet_01v8 0.5/2) is held at Vgs 0.6 V and 1.2 V, Vds 0.9 V;
* a string unit (res_high_po 1/0.52) and a long res_high_po (1/100, head
* negligible) carry a fixed 10 uA.
* Expected for the long resistor, body tc1 0.514e-3/K, tc2 1.22e-6/K2 about
* 30 C: R(125)/R(27) = 1.0610. The string unit is about half head, whose
* model carries no temperature coefficient, so its ratio is near 1.029.
* The first op runs at the corner's own .temp and is printed as a dbg line;
* a run at .temp 125 gives there the values that option temp = 125 gives.
* Figures: nfet_id_ratio (Vgs 0.6 V), res_ratio (string unit), both as
* 125 C over 27 C.
* ============================================================================
.include $ROOT/cells/docslice.spice

* ---------------------------------------------------------------- devices
vg    g   0   dc 0.6
vd    d   0   dc 0.9
xmn   d   g   0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
ir1   0   r1  dc 10u
xr1   r1  0   0   sky130_fd_pr__res_high_po w=1 l=0.52
ir2   0   r2  dc 10u
xr2   r2  0   0   sky130_fd_pr__res_high_po w=1 l=100
.save i(vd) v(r1) v(r2)

.control
* ---------------------------------------------------------------- corner temperature, as loaded
op
let t = -i(vd)
set id_native = "$&t"
let t = v(r1)/10u
set r1_native = "$&t"
destroy all

* ---------------------------------------------------------------- 27 C and 125 C
foreach tc 27 125
  option temp = $tc
  alter vg dc = 0.6
  op
  let t = -i(vd)
  set id_lo_$tc = "$&t"
  let t = v(r1)/10u
  set r1_$tc = "$&t"
  let t = v(r2)/10u
  set r2_$tc = "$&t"
  destroy all
  alter vg dc = 1.2
  op
  let t = -i(vd)
  set id_hi_$tc = "$&t"
  destroy all
end

* ---------------------------------------------------------------- figures
echo dbg native_op id_vgs0.6 $id_native r_unit $r1_native
echo dbg 27C id_vgs0.6 $id_lo_27 id_vgs1.2 $id_hi_27 r_unit $r1_27 r_long $r2_27
echo dbg 125C id_vgs0.6 $id_lo_125 id_vgs1.2 $id_hi_125 r_unit $r1_125 r_long $r2_125
let t = $id_hi_125/$id_hi_27
echo dbg id_ratio_vgs1.2 $&t
let t = $r2_125/$r2_27
echo dbg res_long_ratio $&t
let t = $id_lo_125/$id_lo_27
echo nfet_id_ratio = $&t
let t = $r1_125/$r1_27
echo res_ratio = $&t
.endc
.end
