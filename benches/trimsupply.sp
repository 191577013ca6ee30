trim-supply bench: the offset at a fixed code against the supply
* DC. A part is trimmed once, at the tester's 1.8 V and 27 C, and then used
* anywhere in the supply range. For codes +0, +63 and -63 (levels 64, 127,
* 0), CM 0.9 and 1.1 V and -40, 27 and 125 C, the fixture's offset servo
* gives the offset at 1.62, 1.80 and 1.98 V; change_mv is the offset at
* 1.62 V and at 1.98 V less the one at 1.80 V, at the same code, common mode
* and temperature. The corner's own supply and temperature are set aside;
* its process, resistor and capacitor models stay.
* At each temperature and common mode, one DC sweep of the supply (inner)
* and the level (0, 127), then one of the supply at level 64: a sweep's
* first point, with the servo closed, takes most of a run's time (up to 35 s
* at ss -40 C), and the others continue from it in about a second each.
* Servo check at the two supply ends at level 127 and at 1.8 V at level 0,
* at every temperature and common mode: with the servo open, out must lie
* below vdd/2 at the offset - 0.1 mV and above it at + 0.1 mV, or the run is
* void (an unknown vector is an ngspice error). The check guards against a
* servo that holds the wrong node (design notes 1.16), an error that would
* move with the supply, temperature and common mode rather than the code;
* every open-loop point falls back on true gmin stepping, and all 54 would
* take twice the rest of the bench (design notes 1.29).
* Figures: change_mv (36 values: for each temperature, common mode and
* level 0, 64, 127 in that order, 1.62 V then 1.98 V).
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd)

.control
* operating points go straight to gmin stepping (design notes 1.28)
option noopiter
* KLU: the same figures as Sparse to 0.000003 mV, in about two thirds of
* the time (design notes 1.29)
option klu
set nbad = 0
set nchk = 0
foreach tc -40 27 125
  option temp = $tc
  foreach vc 0.9 1.1
    alter vcmx dc = $vc
    alter vinp dc = $vc
    alter vinn dc = $vc

    * ---- servo at the three supplies: levels 0 and 127 in one sweep, then 64
    alter vkserv dc = 1
    dc vsup 1.62 1.98 0.18 vlvl 0 127 127
    let off = 1000*(v(inp) - v(inn))
    set s2d = "$curplot"
    alter vlvl dc = 64
    dc vsup 1.62 1.98 0.18
    let off = 1000*(v(inp) - v(inn))
    set s1d = "$curplot"
    foreach lv 0 64 127
      if $lv eq 64
        setplot $s1d
        let i = 0
      else
        setplot $s2d
        let i = 3*$lv/127
      end
      let t = off[i] - off[i+1]
      echo change_mv = $&t
      let t = off[i+2] - off[i+1]
      echo change_mv = $&t
      let a = off[i]
      let b = off[i+1]
      let c = off[i+2]
      echo dbg $tc C cm $vc level $lv offset $&a $&b $&c mV at 1.62 1.80 1.98 V
    end
    setplot $s2d
    * checked points: (level, supply, offset in mV)
    let t = off[3]
    set chk1 = ( 127 1.62 "$&t" )
    let t = off[5]
    set chk2 = ( 127 1.98 "$&t" )
    let t = off[1]
    set chk3 = ( 0 1.8 "$&t" )
    destroy all

    * ---- servo check, servo open
    alter vkserv dc = 0
    foreach n 1 2 3
      if $n eq 1
        set pt = ( $chk1 )
      end
      if $n eq 2
        set pt = ( $chk2 )
      end
      if $n eq 3
        set pt = ( $chk3 )
      end
      alter vlvl dc = $pt[1]
      alter vsup dc = $pt[2]
      let t = $vc + ($pt[3] - 0.1)/2000
      alter vinp dc = t
      let t = $vc - ($pt[3] - 0.1)/2000
      alter vinn dc = t
      op
      let t = v(out) lt $pt[2]/2
      set oklo = "$&t"
      destroy all
      let t = $vc + ($pt[3] + 0.1)/2000
      alter vinp dc = t
      let t = $vc - ($pt[3] + 0.1)/2000
      alter vinn dc = t
      op
      let t = v(out) gt $pt[2]/2
      set okhi = "$&t"
      destroy all
      let t = $nchk + 1
      set nchk = "$&t"
      if $oklo + $okhi lt 2
        let t = $nbad + 1
        set nbad = "$&t"
        echo dbg servo check failed at $tc C cm $vc level $pt[1] $pt[2] V out_low_ok $oklo out_high_ok $okhi
      end
    end
    alter vsup dc = 1.8
  end
end
echo dbg servo checks failed $nbad of $nchk
if $nbad gt 0
  let void = servo_check_failed
end
.endc
.end
