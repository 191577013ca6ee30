model bench: sample deck, one mismatch sample, CM 1.0 V
* The run's own mismatch sample in the DC fixture. benches/model.py takes
* from it what the model needs and what the model is compared with.
*
* Search, 27 C, servo open, one case for each series input offset s of
* series_mv: the inputs held at cm + s/2 and cm - s/2, the level found by
* the logic's rule (level 0, then trial bits 64..1, each kept while out is
* low). An offset of +-12 mV in series with the inputs takes the codes
* some 30 steps beyond those of s = 0.
* Servo points, each the trip v(inp) - v(inn) at the pins with the offset
* servo closed and the inputs' sources at cm:
*   untrimmed  levels 63 and 64 (the code centre) at untrimmed_temps
*   side       side_levels (codes -15 and +15) at untrimmed_temps, the
*              sample's own step on each sign over codes 0 to 15 and its
*              temperature dependence; far_levels (codes -31, -47, -63,
*              +31, +47, +63) at 27 C, its own step over codes 15 to 31,
*              31 to 47 and 47 to 63
*   trimmed    each case's level at each of temps
* Each servo point is checked with the servo open: out must lie below
* vdd/2 at the trip - check_v and above it at the trip + check_v.
* Lines for benches/model.py:
*   level SERIES_MV LEVEL
*   point KIND SERIES_MV TEMP LEVEL TRIP_MV   (SERIES_MV 0 but for trimmed)
*   servo_misses N
.param cm=1.0
.include $ROOT/benches/dc_fixture.inc
.save v(inp) v(inn) v(out) v(vdd)

.control
* series input offset of each case, mV
set series_mv = ( 0 12 -12 )
* temperatures of the trimmed trip, C
set temps = ( -40 0 27 85 125 )
* temperatures of the untrimmed offset, which the model takes, C
set untrimmed_temps = ( -40 27 125 )
set side_levels = ( 48 79 )
set far_levels = ( 32 16 0 95 111 127 )
* servo check, V
set check_v = 1e-4

* Operating points go straight to gmin stepping (design notes 1.28): the
* direct Newton start never converges on the whole circuit. On KLU an
* iteration takes about half of Sparse's time, to the same uV; where a
* KLU run falls back on the transient op or fails a check, the bench
* runs the deck again with solver = sparse.
set solver = klu
option noopiter
option $solver
* the common mode and mid-supply from the sources, without an operating point
let t = @vinp[dc]
set cmv = "$&t"
let t = @vsup[dc]/2
set vh = "$&t"
set nbad = 0

* ---- search of each case, 27 C, servo open
option temp = 27
alter vkserv dc = 0
set found = ( )
foreach ser $series_mv
  let t = $cmv + $ser*1e-3/2
  alter vinp dc = t
  let t = $cmv - $ser*1e-3/2
  alter vinn dc = t
  set lvl = 0
  foreach bit 64 32 16 8 4 2 1
    let t = $lvl + $bit
    set trial = "$&t"
    alter vlvl dc = $trial
    op
    let o = v(out)
    if o lt $vh
      set lvl = $trial
    end
    destroy all
  end
  echo level $ser $lvl
  set found = ( $found $lvl )
end
alter vinp dc = $cmv
alter vinn dc = $cmv

* ---- the servo points: kind, case, temperature and level of each
set pkind = ( )
set pcase = ( )
set ptemp = ( )
set plevel = ( )
foreach tc $untrimmed_temps
  foreach lv 63 64
    set pkind = ( $pkind untrimmed )
    set pcase = ( $pcase 0 )
    set ptemp = ( $ptemp $tc )
    set plevel = ( $plevel $lv )
  end
end
foreach tc $untrimmed_temps
  foreach lv $side_levels
    set pkind = ( $pkind side )
    set pcase = ( $pcase 0 )
    set ptemp = ( $ptemp $tc )
    set plevel = ( $plevel $lv )
  end
end
foreach lv $far_levels
  set pkind = ( $pkind side )
  set pcase = ( $pcase 0 )
  set ptemp = ( $ptemp 27 )
  set plevel = ( $plevel $lv )
end
set c = 1
foreach ser $series_mv
  foreach tc $temps
    set pkind = ( $pkind trimmed )
    set pcase = ( $pcase $ser )
    set ptemp = ( $ptemp $tc )
    set plevel = ( $plevel $found[$c] )
  end
  let t = $c + 1
  set c = "$&t"
end

* ---- each servo point, then its check with the servo open
set n = 1
while $n le $#pkind
  option temp = $ptemp[$n]
  alter vlvl dc = $plevel[$n]
  alter vkserv dc = 1
  op
  let d = v(inp) - v(inn)
  set dv = "$&d"
  let o = 1000*d
  echo point $pkind[$n] $pcase[$n] $ptemp[$n] $plevel[$n] $&o
  destroy all
  alter vkserv dc = 0
  let t = $cmv + ($dv - $check_v)/2
  alter vinp dc = t
  let t = $cmv - ($dv - $check_v)/2
  alter vinn dc = t
  op
  let t = v(out) lt $vh
  set oklo = "$&t"
  destroy all
  let t = $cmv + ($dv + $check_v)/2
  alter vinp dc = t
  let t = $cmv - ($dv + $check_v)/2
  alter vinn dc = t
  op
  let t = v(out) gt $vh
  set okhi = "$&t"
  destroy all
  if $oklo + $okhi lt 2
    let t = $nbad + 1
    set nbad = "$&t"
    echo dbg servo check failed $pkind[$n] $pcase[$n] $ptemp[$n] $plevel[$n] out_low_ok $oklo out_high_ok $okhi
  end
  alter vinp dc = $cmv
  alter vinn dc = $cmv
  let t = $n + 1
  set n = "$&t"
end
echo servo_misses $nbad
.endc
.end
