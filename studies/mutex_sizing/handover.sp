* ub_mutex2_1 handovers: one request released while the other waits, in both orders
* supply, grant loads and models from run.py's wrapper

.csparam half = {supply/2}
.csparam full = {supply}

* the defaults give r1_releases, and the other order swaps the two requests
.param up1 = 0.2n
.param up2 = 1n
.param down1 = 6n
.param down2 = 100n

vdd vdd 0 {supply}
vss vss 0 0

* the release comes at 6 ns, once the old grant has settled even at 300 fF
vr1 r1 0 pwl(0 0 {up1} 0 {up1+50p} {supply} {down1} {supply} {down1+50p} 0)
vr2 r2 0 pwl(0 0 {up2} 0 {up2+50p} {supply} {down2} {supply} {down2+50p} 0)

xmutex r1 r2 g1 g2 vdd vss ub_mutex2_1
cg1 g1 0 {load1}
cg2 g2 0 {load2}

* voltage both grants hold at once
bboth both 0 v=min(v(g1), v(g2))

.control
set orders = ( r1_releases r2_releases )
foreach order 1 2
  if $order eq 1
    alterparam up1 = 0.2n
    alterparam down1 = 6n
    alterparam up2 = 1n
    alterparam down2 = 100n
  else
    alterparam up2 = 0.2n
    alterparam down2 = 6n
    alterparam up1 = 1n
    alterparam down1 = 100n
  end
  reset
  tran 2p 12n

  * only the old grant falls and only the new one rises, so the other two times print empty
  meas tran overlap max v(both)
  meas tran g1_before find v(g1) at=5.9n
  meas tran g2_before find v(g2) at=5.9n
  meas tran g1_end find v(g1) at=12n
  meas tran g2_end find v(g2) at=12n
  meas tran g1_fall when v(g1)=$&half fall=1 from=5.9n
  meas tran g2_fall when v(g2)=$&half fall=1 from=5.9n
  meas tran g1_rise when v(g1)=$&half rise=1 from=5.9n
  meas tran g2_rise when v(g2)=$&half rise=1 from=5.9n

  let overlap_pct = 100*overlap/$&full
  let g1_fall_ps = (g1_fall - 6.025n)*1e12
  let g2_fall_ps = (g2_fall - 6.025n)*1e12
  let g1_rise_ps = (g1_rise - 6.025n)*1e12
  let g2_rise_ps = (g2_rise - 6.025n)*1e12
  set name = handover.{$orders[$order]}
  echo "{$name}.overlap_pct = $&overlap_pct"
  echo "{$name}.g1_before_v = $&g1_before"
  echo "{$name}.g2_before_v = $&g2_before"
  echo "{$name}.g1_end_v = $&g1_end"
  echo "{$name}.g2_end_v = $&g2_end"
  echo "{$name}.g1_fall_ps = $&g1_fall_ps"
  echo "{$name}.g2_fall_ps = $&g2_fall_ps"
  echo "{$name}.g1_rise_ps = $&g1_rise_ps"
  echo "{$name}.g2_rise_ps = $&g2_rise_ps"
end
.endc
