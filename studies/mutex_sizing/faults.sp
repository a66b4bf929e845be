* ub_mutex2_1 planted faults: requests alone, handovers and 1 fs arrivals
* supply, the candidate largest load (heavy) and models from run.py's wrapper; run.py edits the netlist

.csparam half = {supply/2}
.csparam full = {supply}
.csparam heavy_farad = {heavy}
.param up1 = 0.2n
.param up2 = 1n
.param down1 = 6n
.param down2 = 200n
.param lag1 = 0
.param lag2 = 0

vdd vdd 0 {supply}
vss vss 0 0

vr1 r1 0 pwl(0 0 {up1+lag1} 0 {up1+lag1+50p} {supply} {down1} {supply} {down1+50p} 0)
vr2 r2 0 pwl(0 0 {up2+lag2} 0 {up2+lag2+50p} {supply} {down2} {supply} {down2+50p} 0)

xmutex r1 r2 g1 g2 vdd vss ub_mutex2_1
cg1 g1 0 1f
cg2 g2 0 1f

bboth both 0 v=min(v(g1), v(g2))

.control
* Each case sets both requests' rise and fall times, and which grant carries the heavy load.
* A rise at 100 ns or a fall at 200 ns is never within the 12 ns run. The 1 fs gaps go in lags, because
* ngspice keeps a numeric shell variable to six digits and 1.000001n would come back as 1n.
set cases = ( r1_alone r2_alone r1_releases r2_releases r1_releases_light r1_first_1fs r2_first_1fs )
set up1s = ( 0.2n 100n 0.2n 1n 0.2n 1n 1n )
set up2s = ( 100n 0.2n 1n 0.2n 1n 1n 1n )
set lag1s = ( 0 0 0 0 0 0 1f )
set lag2s = ( 0 0 0 0 0 1f 0 )
set down1s = ( 200n 200n 6n 200n 6n 200n 200n )
set down2s = ( 200n 200n 200n 6n 200n 200n 200n )
set heavy1s = ( 0 0 1 0 0 0 0 )
set heavy2s = ( 0 0 0 1 0 0 0 )

foreach index 1 2 3 4 5 6 7
  alterparam up1 = $up1s[$index]
  alterparam up2 = $up2s[$index]
  alterparam down1 = $down1s[$index]
  alterparam down2 = $down2s[$index]
  alterparam lag1 = $lag1s[$index]
  alterparam lag2 = $lag2s[$index]
  reset
  alter cg1 = 1f
  alter cg2 = 1f
  if $heavy1s[$index] eq 1
    alter cg1 = $&heavy_farad
  end
  if $heavy2s[$index] eq 1
    alter cg2 = $&heavy_farad
  end
  tran 2p 12n

  meas tran overlap max v(both)
  meas tran g1_peak max v(g1)
  meas tran g2_peak max v(g2)
  meas tran g1_end find v(g1) at=12n
  meas tran g2_end find v(g2) at=12n
  let overlap_pct = 100*overlap/$&full
  set name = faults.{$cases[$index]}
  echo "{$name}.overlap_pct = $&overlap_pct"
  echo "{$name}.g1_peak_v = $&g1_peak"
  echo "{$name}.g2_peak_v = $&g2_peak"
  echo "{$name}.g1_end_v = $&g1_end"
  echo "{$name}.g2_end_v = $&g2_end"
end
.endc
