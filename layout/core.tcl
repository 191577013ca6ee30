# ============================================================================
# core.tcl : layout of the preamp and shunt cells
# ============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/layout/preamp.mag, shunt.mag, their generated devices and a
# GDS of each, then stops (exit 1) if a deep n-well does not reach vdd.
# Devices come from the kit's generators; every wire is painted here:
# met1 device strips, met2 buses, met3 for the longer runs.
# Pockets: one deep n-well a cell, holes in its n-well for the p-wells
# that carry a signal body (S, P1, P2, PF); the pfets sit in the n-well.
# ============================================================================

# ---------------------------------------------------------------- sizes (um)
# preamp
set pr(pair)   {8 1}       ;# xm1a,b xm2a,b lvt, and their dummies
set pr(load)   {5.6 0.35 2} ;# xm3 xm5: w l, each in 2 halves (A B B A)
set pr(fol)    {8 0.5}     ;# xmf1 xmf2
set pr(sink)   {16 1 2}    ;# xms1 xms2: w l nf
set pr(cb)     {4 4 1}     ;# xcb1 xcb2
set pr(tail)   {134 8 8}   ;# xmt
# row 1's bus heights hold for a pair w of 8, a load half and a follower
# w >= 2.6 and a sink finger w >= 2 (xms1 w / nf); a sink finger under 12
# sits lower, so that its strips reach 0.4 below the vss bus
# shunt
set sh(unit)   {1 4}       ;# xms1a..d xms2a..d xmc1 xmc2, and dummies
set sh(pf)     {4 2}       ;# xmpf xmpo
set sh(fol)    {4 0.5}     ;# xmff
set sh(fs)     {15 4 3}    ;# xmfs
set sh(cbf)    {4 2 1}     ;# xcbf
set sh(mir)    {6 4}       ;# xmnd xmfb1..5

file mkdir build/layout
cd build/layout
# start clean: load would read an earlier run's cell
foreach f [glob -nocomplain *.mag *.gds *.ext] { file delete $f }
snap internal

# ---------------------------------------------------------------- geometry
proc i {x} { return [expr {round($x * 200.0)}] }
proc u {x} { return [expr {$x / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
        [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
# via1 on a met1 strip, met2 pad
proc v1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2, met2 to met3
proc v2 {x y} {
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# mcon on li (a tap ring), met1 pad
proc mc {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# horizontal and vertical wires of width wd
proc hw {layer x1 x2 y {wd 0.4}} {
    rect $layer $x1 [expr {$y-$wd/2.0}] $x2 [expr {$y+$wd/2.0}]
}
proc vw {layer x y1 y2 {wd 0.32}} {
    rect $layer [expr {$x-$wd/2.0}] $y1 [expr {$x+$wd/2.0}] $y2
}

# ---------------------------------------------------------------- devices
# dev: a kit device with its p-tap or n-tap ring, centred on (cx, cy)
# cx may be {l X} or {r X}: the left or right edge of its bbox at X;
# cy may be {b Y} or {t Y}
proc dev {name type w l nf cx cy} {
    global D
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1
    select cell $name
    set b [box values]
    set bw [expr {[lindex $b 2] - [lindex $b 0]}]
    set bh [expr {[lindex $b 3] - [lindex $b 1]}]
    if {[llength $cx] == 2} {
        lassign $cx e x
        set cx [expr {$e eq "l" ? $x + [u $bw]/2.0 : $x - [u $bw]/2.0}]
    }
    if {[llength $cy] == 2} {
        lassign $cy e y
        set cy [expr {$e eq "b" ? $y + [u $bh]/2.0 : $y - [u $bh]/2.0}]
    }
    move to [expr {round([i $cx] - $bw/2.0)}] [expr {round([i $cy] - $bh/2.0)}]
    select clear
    set D($name) [list $type $w $l $nf $cx $cy [u $bw] [u $bh]]
}
proc dget {name key} {
    global D
    lassign $D($name) type w l nf cx cy bw bh
    return [set $key]
}
# x of source/drain strip k (0 .. nf)
proc sx {name k} {
    lassign [lrange $::D($name) 2 5] l nf cx
    return [expr {$cx + ($k - $nf/2.0) * ($l + 0.29)}]
}
# y of a gate via above (t) or below (b) the device
proc gy {name side} {
    set w [dget $name w]; set cy [dget $name cy]
    return [expr {$side eq "t" ? $cy + $w/2.0 + 0.35 : $cy - $w/2.0 - 0.35}]
}
# ring centre line: x of the left or right side
proc ringx {name side} {
    set nf [dget $name nf]
    return [expr {$side eq "l" ? [sx $name 0] - 0.57 : [sx $name $nf] + 0.57}]
}
# bbox of a device, or of several: x1 y1 x2 y2
proc bbox {args} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach n $args {
        lassign [lrange $::D($n) 4 7] cx cy bw bh
        set x1 [expr {min($x1, $cx - $bw/2.0)}]; set x2 [expr {max($x2, $cx + $bw/2.0)}]
        set y1 [expr {min($y1, $cy - $bh/2.0)}]; set y2 [expr {max($y2, $cy + $bh/2.0)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc bgrow {b d} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1-$d}] [expr {$y1-$d}] [expr {$x2+$d}] [expr {$y2+$d}]]
}
proc bunion {args} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $args {
        set x1 [expr {min($x1, [lindex $b 0])}]; set y1 [expr {min($y1, [lindex $b 1])}]
        set x2 [expr {max($x2, [lindex $b 2])}]; set y2 [expr {max($y2, [lindex $b 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# gate bar: joins the fingers' poly contacts on one side in met1
proc gbar {name side} {
    set w [dget $name w]; set cy [dget $name cy]; set nf [dget $name nf]
    set s [expr {$side eq "t" ? 1 : -1}]
    rect m1 [expr {[sx $name 0] + 0.165}] [expr {$cy + $s*($w/2.0 + 0.16)}] \
        [expr {[sx $name $nf] - 0.165}] [expr {$cy + $s*($w/2.0 + 0.435)}]
}
# gate via: bar, via1 at x (default the centre)
proc gvia {name side {x ""}} {
    gbar $name $side
    if {$x eq ""} { set x [dget $name cx] }
    v1 $x [gy $name $side]
}
# strip via: via1 on strip k at height y
proc svia {name k y} { v1 [sx $name $k] $y }
# tie strip 0 or nf to the ring beside it at height y (body to source)
proc tie {name k y} {
    set x [sx $name $k]
    set r [ringx $name [expr {$k == 0 ? "l" : "r"}]]
    mc $r $y
    rect m1 $x [expr {$y-0.16}] $r [expr {$y+0.16}]
}
# ring contact to met2 at (x, y) on the ring
proc rvia {x y} { mc $x $y; v1 $x $y }
# dummy: gate and both strips shorted in met1 on both sides
proc dummy {name} {
    set w [dget $name w]; set cy [dget $name cy]
    foreach s {1 -1} {
        rect m1 [expr {[sx $name 0] - 0.115}] [expr {$cy + $s*($w/2.0 - 0.2)}] \
            [expr {[sx $name 1] + 0.115}] [expr {$cy + $s*($w/2.0 + 0.435)}]
    }
}
# deep n-well: dnwell and its contacted n-well ring around box b, n-well
# over all of it but the holes (the p-well pockets)
proc pocket {b holes} {
    lassign $b x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2
    foreach h $holes {
        lassign $h hx1 hy1 hx2 hy2
        box values [i $hx1] [i $hy1] [i $hx2] [i $hy2]
        erase nwell
    }
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::deep_nwell_draw
}
proc pin {name x1 y1 x2 y2 layer} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make
}
proc plabel {name x1 y1 x2 y2 layer} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
}
proc save_cell {cell} {
    gds write $cell.gds
}

# a floating deep n-well passes DRC, LVS and extraction: follow the net
# from a corner of the dnwell and stop unless it carries the vdd label
proc welltie {cell} {
    load $cell
    select top cell
    select clear
    select area dnwell
    lassign [select bbox] x1 y1
    box values [expr {$x1 + 100}] [expr {$y1 + 20}] [expr {$x1 + 102}] [expr {$y1 + 22}]
    select clear
    select net nwell
    set labels [lindex [what -list] 1]
    select clear
    if {[lsearch -index 0 $labels vdd] < 0} {
        puts "error: $cell: the deep n-well does not reach vdd (labels: $labels)"
        exit 1
    }
    puts "$cell: deep n-well on vdd"
}

# ---------------------------------------------------------------- preamp
# Row 1, one deep n-well: the pair dummy A B B A dummy in the S pocket;
# above it xmf1 | A B B A | xmf2: the loads xm3 (A) and xm5 (B) in halves
# on one ring, the followers in their pockets.
# xcb1 xms1 to its left and xms2 xcb2 to its right in the substrate.
# Row 2: the tail xmt. met2 buses at fixed heights of the pair row:
#   inp 4.35, S +-3, D1 +1, D2 -1, inn -4.35, vss -5.6; D1 D2 rise in met3
#   over the pair's drain strips to the load row's buses; P1 runs over A's
#   top gate contacts, P2 under B's bottom ones.
proc preamp {} {
    global pr
    cellname rename (UNNAMED) preamp
    load preamp
    lassign $pr(pair) w l
    set pp [expr {$l + 0.29 + 1.14}]
    set names {xd1 xm1a xm2a xm2b xm1b xd2}
    foreach n $names k {0 1 2 3 4 5} {
        dev $n nfet_01v8_lvt $w $l 1 [expr {($k - 2.5) * $pp}] 0
    }
    set pairb [bbox {*}$names]
    # pair: S strips and dummies on S, drains on D1 (+1) and D2 (-1)
    dummy xd1; dummy xd2
    set sbx1 [expr {[ringx xd1 l] - 0.16}]; set sbx2 [expr {[ringx xd2 r] + 0.16}]
    foreach y {3 -3} {
        hw m2 $sbx1 $sbx2 $y
        foreach {n k} {xd1 0 xd1 1 xm1a 0 xm2a 0 xm2b 1 xm1b 1 xd2 0 xd2 1} { svia $n $k $y }
        rvia [ringx xd1 l] $y; rvia [ringx xd2 r] $y
    }
    svia xm1a 1 1; svia xm1b 0 1; svia xm2a 1 -1; svia xm2b 0 -1
    # gates: inp on the top bars of A, inn on the bottom bars of B
    gvia xm1a t; gvia xm1b t; gbar xm1a b; gbar xm1b b
    gvia xm2a b; gvia xm2b b; gbar xm2a t; gbar xm2b t
    hw m2 [dget xm1a cx] [dget xm1b cx] [gy xm1a t]
    hw m2 [dget xm2a cx] [dget xm2b cx] [gy xm2a b]
    # loads in halves A B B A on one ring (A xm3, B xm5): D1 on the outer
    # strips, D2 on the inner, sources beside the rings between A and B;
    # followers beside them
    set gap 1.0
    lassign $pr(load) lw ll lh
    set lw [expr {$lw / double($lh)}]
    lassign $pr(fol) fw fl
    set lp [expr {$ll + 0.29 + 1.14}]
    set yu [expr {[lindex $pairb 3] + $gap + max($lw, $fw)/2.0 + 1.1}]
    set loads {xm3a xm5a xm5b xm3b}
    foreach n $loads k {0 1 2 3} {
        dev $n pfet_01v8 $lw $ll 1 [expr {($k - 1.5) * $lp}] $yu
    }
    dev xmf1 nfet_01v8 $fw $fl 1 [list r [expr {[lindex [bbox xm3a] 0] - $gap}]] $yu
    dev xmf2 nfet_01v8 $fw $fl 1 [list l [expr {[lindex [bbox xm3b] 2] + $gap}]] $yu
    # deep n-well over row 1, holes for the S, P1 and P2 pockets
    set dn [bgrow [bunion $pairb [bbox {*}$loads xmf1 xmf2]] 1.03]
    pocket $dn [list $pairb [bbox xmf1] [bbox xmf2]]
    lassign $dn dx1 dy1 dx2 dy2
    set yv [expr {$dy2 + 0.03}]
    hw m2 [expr {$dx1 - 0.2}] [expr {$dx2 + 0.2}] $yv
    foreach x [list [expr {$dx1 + 1}] [expr {$dx2 - 1}]] { rvia $x $yv }
    # vdd: load sources and the rings between A and B, met3 to the ring's bus
    set y [expr {$yu + 1.0}]
    tie xm3a 1 $y; tie xm5a 0 $y; tie xm5b 1 $y; tie xm3b 0 $y
    foreach x [list [ringx xm3a r] [ringx xm3b l]] {
        v1 $x $y; v2 $x $y; vw m3 $x $y $yv 0.4; v2 $x $yv
    }
    # load buses: D1 below the centre line, D2 above it; P1 on the top
    # gates of A, P2 on the bottom gates of B (one bar, via at the centre)
    set ydl(-1) [expr {$yu - 0.5}];  set ydl(1) [expr {$yu + 0.2}]
    set xdl(-1) [sx xm3b 1];         set xdl(1) [sx xm5a 1]
    set xdr(-1) [sx xm1a 1];         set xdr(1) [sx xm2b 0]
    set yp(-1)  [gy xm3a t];         set yp(1)  [gy xm5a b]
    set xpl(-1) [dget xm3b cx];      set xpl(1) 0
    svia xm3a 0 $ydl(-1); svia xm3b 1 $ydl(-1)
    svia xm5a 1 $ydl(1);  svia xm5b 0 $ydl(1)
    gvia xm3a t; gvia xm3b t; gbar xm3a b; gbar xm3b b
    gbar xm5a t; gbar xm5b t
    rect m1 [expr {[sx xm5a 0] + 0.165}] [expr {$yu - $lw/2.0 - 0.16}] \
        [expr {[sx xm5b 1] - 0.165}] [expr {$yu - $lw/2.0 - 0.435}]
    v1 0 $yp(1)
    # substrate devices beside row 1
    set sgap 2.5
    foreach s {-1 1} fo {xmf1 xmf2} sk {xms1 xms2} cb {xcb1 xcb2} yd {1 -1} \
            fg {b t} fn {t b} {
        set e [expr {$s < 0 ? "r" : "l"}]
        set kin [expr {$s < 0 ? 1 : 0}]; set kout [expr {1 - $kin}]
        set edge [expr {$s < 0 ? $dx1 - 0.4 - $sgap : $dx2 + 0.4 + $sgap}]
        lassign $pr(sink) kw kl knf
        set kfw [expr {$kw / double($knf)}]
        dev $sk nfet_01v8 $kfw $kl $knf [list $e $edge] [expr {min(0, $kfw/2.0 - 6.0)}]
        set edge [expr {$s < 0 ? [lindex [bbox $sk] 0] - 0.6 : [lindex [bbox $sk] 2] + 0.6}]
        lassign $pr(cb) cw cl cnf
        dev $cb nfet_01v8 [expr {$cw / double($cnf)}] $cl $cnf [list $e $edge] 0
        set ro [expr {$s < 0 ? "l" : "r"}]; set ri [expr {$s < 0 ? "r" : "l"}]
        # D: pair drains and capacitor gate on the lower bus, met3 up over
        # the pair's drain strip to the load bus, on to the follower's gate
        # (D1 its bottom, D2 its top: each P comes in from its own side)
        set xf [dget $fo cx]; set xc [dget $cb cx]
        hw m2 [expr {$s < 0 ? [sx xm1b 0] + 0.16 : [sx xm2a 1] - 0.16}] $xc $yd
        gvia $cb t; vw m2 $xc $yd [gy $cb t]
        set xd $xdr($s); set yl $ydl($s)
        v2 $xd $yd; vw m3 $xd $yd $yl 0.4; v2 $xd $yl
        hw m2 $xdl($s) $xf $yl
        gvia $fo $fg; gbar $fo $fn; vw m2 $xf [gy $fo $fg] $yl
        # follower drain on vdd (met3), source and pocket on P
        set y [expr {$yu - $s * 1.1}]
        set x [sx $fo $kout]; v1 $x $y; v2 $x $y; vw m3 $x $y $yv 0.4; v2 $x $yv
        tie $fo $kin [expr {$yu - $s * 1.0}]; svia $fo $kin $y
        # P: load gates, follower source, met3 down to the sink's drains
        vw m2 [sx $fo $kin] $y $yp($s)
        set xs [sx $sk [expr {$s < 0 ? 1 : $knf - 1}]]
        hw m2 $xpl($s) $xs $yp($s)
        v2 $xs $yp($s); vw m3 $xs $yp($s) -4.35 0.4; v2 $xs -4.35
        hw m2 [sx $sk 1] [sx $sk [expr {$knf - 1}]] -4.35 0.32
        for {set k 1} {$k <= $knf} {incr k 2} { svia $sk $k -4.35 }
        # vss at -5.6: sink sources, capacitor plates, sink and capacitor rings
        set yss -5.6
        set ycs [expr {-min(3.6, $cw / 2.0 / $cnf - 0.2)}]
        # damping: source and drain on vss
        for {set k 0} {$k <= $cnf} {incr k} { svia $cb $k $ycs; vw m2 [sx $cb $k] $ycs $yss }
        set xo [ringx $cb $ro]
        hw m2 $xo [ringx $sk $ri] $yss
        for {set k 0} {$k <= $knf} {incr k 2} { svia $sk $k $yss }
        rvia [ringx $sk l] $yss; rvia [ringx $sk r] $yss
        set ycr [expr {-min(4.0, $cw / 2.0 / $cnf + 0.5)}]
        rvia $xo $ycr; vw m2 $xo $ycr $yss
        v2 $xo $yss
        set xss($s) $xo
        gvia $sk b
        gbar $sk t; gbar $cb b
    }
    # row 2: the tail, nf fingers, sources (even strips) on vss
    lassign $pr(tail) tw tl tnf
    set y1 [expr {min([lindex [bbox xms1] 1], $dy1 - 0.4)}]
    set ynb [expr {$y1 - 1.2}]
    dev xmt nfet_01v8 [expr {$tw / double($tnf)}] $tl $tnf 0 [list t [expr {$ynb - 1.2}]]
    set yt [dget xmt cy]
    set ys [expr {$yt + 3}]; set yvs [expr {$yt - 3}]
    hw m2 [ringx xmt l] [ringx xmt r] $ys
    hw m2 [expr {min($xss(-1), [ringx xmt l]) - 0.2}] [expr {max($xss(1), [ringx xmt r]) + 0.2}] $yvs
    for {set k 0} {$k <= $tnf} {incr k} { svia xmt $k [expr {$k % 2 ? $ys : $yvs}] }
    rvia [ringx xmt l] $yvs; rvia [ringx xmt r] $yvs
    foreach s {-1 1} { v2 $xss($s) $yvs; vw m3 $xss($s) $yvs -5.6 0.4 }
    # S: pair to tail in met3
    v2 0 -3; v2 0 $ys; vw m3 0 $ys -3 0.4
    # nb: tail and sink gates
    set xg [expr {([sx xmt 3] + [sx xmt 4]) / 2.0}]
    gvia xmt t $xg; gbar xmt b
    vw m2 $xg [gy xmt t] $ynb
    hw m2 [dget xms1 cx] [dget xms2 cx] $ynb
    foreach n {xms1 xms2} { vw m2 [dget $n cx] [gy $n b] $ynb }
    # ports, in the schematic's order
    set a 0.1
    pin vdd  -0.5 [expr {$yv-$a}] 0.5 [expr {$yv+$a}] m2
    pin vss  -0.5 [expr {$yvs-$a}] 0.5 [expr {$yvs+$a}] m2
    set x [dget xm1a cx]; set y [gy xm1a t]
    pin inp  [expr {$x+0.3}] [expr {$y-$a}] [expr {$x+0.8}] [expr {$y+$a}] m2
    set x [dget xm2a cx]; set y [gy xm2a b]
    pin inn  [expr {$x+0.3}] [expr {$y-$a}] [expr {$x+0.8}] [expr {$y+$a}] m2
    pin nb   -0.5 [expr {$ynb-$a}] 0.5 [expr {$ynb+$a}] m2
    set x [sx xm1a 1]
    pin D1   [expr {$x-0.8}] 0.9 [expr {$x-0.3}] 1.1 m2
    set x [sx xm2b 0]
    pin D2   [expr {$x+0.3}] -1.1 [expr {$x+0.8}] -0.9 m2
    set x [dget xm3a cx]; set y $yp(-1)
    pin P1   [expr {$x-0.8}] [expr {$y-$a}] [expr {$x-0.3}] [expr {$y+$a}] m2
    set x [dget xm5b cx]; set y $yp(1)
    pin P2   [expr {$x+0.3}] [expr {$y-$a}] [expr {$x+0.8}] [expr {$y+$a}] m2
    pin S    -0.5 2.9 0.5 3.1 m2
    select top cell
    puts "preamp bbox [box values]"
    save_cell preamp
}

# ---------------------------------------------------------------- shunt
# Row 1, one deep n-well: the S pocket, two rows of seven units
#   dummy A B C1 B A dummy  /  dummy B A C2 A B dummy
# (A = xms1*, B = xms2*, C = xmc*), then xmpf xmpo and the PF pocket (xmff).
# Strips run to met3 tracks above (upper row) and below (lower row): S D1
# D2 F upward, S D2 D1 F downward, joined at both ends; gates to G1 G2
# tracks between the rows.
# Row 2, substrate: xmfb1-3 xmnd xmfb4-5 | xmfs | xcbf.
proc shunt {} {
    global sh
    cellname rename (UNNAMED) shunt
    load shunt
    lassign $sh(unit) w l
    set px [expr {$l + 0.29 + 1.14}]
    set ry [expr {$w/2.0 + 0.785}]
    set rows {
        {sd1 d xms1a A xms2a B xmc1 C xms2b B xms1b A sd2 d}
        {sd3 d xms2c B xms1c A xmc2 C xms1d A xms2d B sd4 d}
    }
    # track heights: upper row's strips above, lower row's below; D1 and D2
    # change places between the halves, so each lies next to S in one half
    # and next to F in the other
    set trk(S)   2.2; set trk(D1)   3.0; set trk(D2)   3.8; set trk(F)   4.6
    set btrk(S) -2.2; set btrk(D2) -3.0; set btrk(D1) -3.8; set btrk(F) -4.6
    set gtrk(G1) 0.9; set gtrk(G2) -0.9
    set drain(A) D1; set drain(B) D2; set drain(C) F
    set gate(A) G1; set gate(B) G2
    foreach row $rows r {1 -1} {
        set cy [expr {$r * $ry}]
        set k 0
        foreach {n t} $row {
            dev $n nfet_01v8 $w $l 1 [expr {($k - 3) * $px}] $cy
            if {$t eq "d"} {
                dummy $n
                set nets {S S}
                tie $n [expr {$k == 0 ? 0 : 1}] $cy
            } else {
                set nets [expr {$k < 3 ? [list S $drain($t)] : $k == 3 ? [list S F] : [list $drain($t) S]}]
                # gate: inner bar, via offset from the centre by row
                set g [expr {$t eq "C" ? ($r > 0 ? "G1" : "G2") : $gate($t)}]
                set gx [expr {[dget $n cx] - $r * 1.0}]
                gvia $n [expr {$r > 0 ? "b" : "t"}] $gx
                vw m2 $gx [gy $n [expr {$r > 0 ? "b" : "t"}]] $gtrk($g)
                v2 $gx $gtrk($g)
            }
            foreach kk {0 1} net $nets {
                set x [sx $n $kk]; set yt [expr {$r > 0 ? $trk($net) : $btrk($net)}]
                svia $n $kk $cy; vw m2 $x $cy $yt; v2 $x $yt
                lappend rx($r,$net) $x
            }
            incr k
        }
    }
    set arr [bbox sd1 sd2 sd3 sd4]
    lassign $arr ax1 ay1 ax2 ay2
    # sense diode, mirror input and the follower, right of the three track
    # joins at the array's right end (pitch jp)
    set gap 1.0
    set jp 0.8
    lassign $sh(pf) pw pl
    dev xmpf pfet_01v8 $pw $pl 1 [list l [expr {$ax2 + 0.6 + 3 * $jp}]] 0
    dev xmpo pfet_01v8 $pw $pl 1 [expr {[dget xmpf cx] + 2*([ringx xmpf r] - [dget xmpf cx])}] 0
    lassign $sh(fol) fw fl
    dev xmff nfet_01v8 $fw $fl 1 [list l [expr {[lindex [bbox xmpo] 2] + $gap}]] 0
    # the deep n-well reaches past the left joins too, so that both ends'
    # joins lie over n-well
    set jl [list [expr {$ax1 - 0.8 - 2 * $jp}] $ay1 $ax1 $ay2]
    set dn [bgrow [bunion $arr $jl [bbox xmpf xmpo xmff]] 1.03]
    pocket $dn [list $arr [bbox xmff]]
    lassign $dn dx1 dy1 dx2 dy2
    # row 2 in the substrate, right-aligned under row 1
    lassign $sh(cbf) cw cl cnf
    lassign $sh(fs) fsw fsl fsnf
    lassign $sh(mir) mw ml
    set top [expr {$dy1 - 0.4 - 2.5}]
    set hh [expr {max($mw, $fsw/double($fsnf), $cw/double($cnf))/2.0 + 1.1}]
    set cy2 [expr {$top - $hh}]
    dev xcbf nfet_01v8 [expr {$cw/double($cnf)}] $cl $cnf [list r [expr {$dx2 + 0.4}]] $cy2
    dev xmfs nfet_01v8 [expr {$fsw/double($fsnf)}] $fsl $fsnf [list r [expr {[lindex [bbox xcbf] 0] - 0.6}]] $cy2
    set mir {xmfb1 xmfb2 xmfb3 xmnd xmfb4 xmfb5}
    # shared rings: a pitch of twice the ring's half width
    set x [list r [expr {[lindex [bbox xmfs] 0] - 0.6}]]
    foreach n [lreverse $mir] {
        dev $n nfet_01v8 $mw $ml 1 $x $cy2
        set x [expr {[dget $n cx] - 2 * ([ringx $n r] - [dget $n cx])}]
    }
    # track joins, upper to lower: S D1 F at the left end, S D2 F at the
    # right, each end the other turned half a turn about the array's centre.
    # D1 runs from its join to its last strip and D2 likewise from the right;
    # S and F run end to end, F on to the follower and xcbf. G1 G2 cross
    # the joins at both ends.
    foreach {net e j} {S l 0 D1 l 1 F l 2 S r 0 D2 r 1 F r 2} {
        set xj [expr {$e eq "l" ? $ax1 - 0.6 - $j * $jp : $ax2 + 0.6 + $j * $jp}]
        v2 $xj $trk($net); v2 $xj $btrk($net)
        vw m2 $xj $btrk($net) $trk($net)
        set xt($e,$net) $xj
    }
    foreach net {S D1 D2 F} {
        foreach r {1 -1} y [list $trk($net) $btrk($net)] {
            set rs [lsort -real $rx($r,$net)]
            set x1 [expr {[info exists xt(l,$net)] ? $xt(l,$net) : [lindex $rs 0]} - 0.2]
            set x2 [expr {[info exists xt(r,$net)] ? $xt(r,$net) : [lindex $rs end]} + 0.2]
            if {$net eq "F" && $r > 0} { set x2 [dget xcbf cx] }
            hw m3 $x1 $x2 $y
            if {$r > 0} { set xl($net) $x1 }
        }
    }
    set xg [expr {$xt(l,F) - 0.8}]
    foreach g {G1 G2} { hw m3 [expr {$xg - 1.0}] [expr {$xt(r,F) + 0.2}] $gtrk($g) }
    # F: sense diode drain, follower gate, xcbf gate
    set x [sx xmpf 0]; v2 $x $trk(F); vw m2 $x $trk(F) 1.5; svia xmpf 0 1.5
    set x [dget xmff cx]; v2 $x $trk(F); vw m2 $x $trk(F) [gy xmff t]; gvia xmff t
    set x [dget xcbf cx]; v2 $x $trk(F); vw m3 $x $trk(F) [gy xcbf t] 0.4
    v2 $x [gy xcbf t]; gvia xcbf t
    # vdd at 1.0: pfet sources and ring, follower drain, deep n-well ring
    set yv 1.0
    hw m2 [sx xmpf 1] [expr {$dx2 + 0.2}] $yv
    svia xmpf 1 $yv; svia xmpo 0 $yv; tie xmpf 1 $yv; svia xmff 1 $yv
    rvia [expr {$dx2 + 0.03}] $yv; rvia [expr {$dx2 + 0.03}] -1.0
    vw m2 [expr {$dx2 + 0.03}] -1.0 $yv
    # PF at -2.35: pfet gates, follower source and pocket, down to xmfs (met3)
    set yp -2.35
    gvia xmpf b; gvia xmpo b; gbar xmpf t; gbar xmpo t; gbar xmff b
    set xs [sx xmff 0]
    hw m2 [dget xmpf cx] $xs $yp
    tie xmff 0 -0.8; svia xmff 0 -1.5; vw m2 $xs -1.5 $yp
    set yfs [expr {$cy2 + 1.5}]
    v2 $xs $yp; vw m3 $xs $yp $yfs 0.4; v2 $xs $yfs
    hw m2 [expr {min($xs, [sx xmfs 1])}] [expr {max($xs, [sx xmfs $fsnf])}] $yfs
    for {set k 1} {$k <= $fsnf} {incr k 2} { svia xmfs $k $yfs }
    # N: mirror input drain to the diode and the sink gates (met3 down)
    set xn [sx xmpo 1]; set yn [gy xmnd t]
    v1 $xn -1.0; v2 $xn -1.0; vw m3 $xn -1.0 $yn 0.4; v2 $xn $yn
    hw m2 [dget xmfb1 cx] $xn $yn
    foreach n $mir { gvia $n t }
    svia xmnd 1 [expr {$cy2 + 2.4}]; vw m2 [sx xmnd 1] [expr {$cy2 + 2.4}] $yn
    # fbn at +1.5 and vss at -1.5 of row 2
    hw m2 [sx xmfb1 1] [sx xmfb5 1] $yfs
    set yss [expr {$cy2 - 1.5}]
    hw m2 [ringx xmfb1 l] [ringx xcbf r] $yss
    foreach n $mir {
        svia $n 0 $yss
        if {$n ne "xmnd"} { svia $n 1 $yfs }
    }
    for {set k 0} {$k <= $fsnf} {incr k 2} { svia xmfs $k $yss }
    for {set k 0} {$k <= $cnf} {incr k} { svia xcbf $k $yss }
    foreach x [list [ringx xmfb1 l] [ringx xmfb5 r] [ringx xmfs l] [ringx xmfs r] \
            [ringx xcbf l] [ringx xcbf r]] { rvia $x $yss }
    # nb: sink gate
    set yb [gy xmfs b]; gvia xmfs b; gbar xcbf b
    hw m2 [expr {[dget xmfs cx] - 1}] [expr {[dget xmfs cx] + 1}] $yb 0.32
    # ports, in the schematic's order
    set a 0.1
    pin vdd  [expr {$dx2 - 1.5}] [expr {$yv-$a}] [expr {$dx2 - 1.0}] [expr {$yv+$a}] m2
    pin vss  [expr {[dget xmfb3 cx] - 0.5}] [expr {$yss-$a}] [expr {[dget xmfb3 cx] + 0.5}] [expr {$yss+$a}] m2
    foreach net {D1 D2 S} {
        set y $trk($net)
        pin $net [expr {$xl($net) + 0.1}] [expr {$y-$a}] [expr {$xl($net) + 0.5}] [expr {$y+$a}] m3
    }
    foreach g {G1 G2} {
        set y $gtrk($g)
        pin $g [expr {$xg - 0.9}] [expr {$y-$a}] [expr {$xg - 0.5}] [expr {$y+$a}] m3
    }
    set x [dget xmfs cx]
    pin nb   [expr {$x-0.5}] [expr {$yb-$a}] [expr {$x+0.5}] [expr {$yb+$a}] m2
    set x [dget xmfb3 cx]
    pin fbn  [expr {$x-0.5}] [expr {$yfs-$a}] [expr {$x+0.5}] [expr {$yfs+$a}] m2
    set y $trk(F)
    plabel F [expr {$ax2 + 0.2}] [expr {$y-$a}] [expr {$ax2 + 0.6}] [expr {$y+$a}] m3
    select top cell
    puts "shunt bbox [box values]"
    save_cell shunt
}

preamp
shunt
writeall force preamp shunt {*}[lsort -unique [concat [cellname list children preamp] \
    [cellname list children shunt]]]
welltie preamp
welltie shunt
quit -noprompt
