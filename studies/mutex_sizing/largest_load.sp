* ub_mutex2_1 largest grant load: handover with the old grant loaded and the new one at 1 fF
* Bisects the old grant's load between 1 fF and 1000 fF against limit_pct, in both orders.
* The first run, at 1 fF, also gives the delay from the first request to its grant.
* supply, limit and models from run.py's wrapper

.csparam half = {supply/2}
.csparam full = {supply}
.csparam limit = {limit_pct}
.param up1 = 0.2n
.param up2 = 1n
.param down1 = 16n
.param down2 = 100n

vdd vdd 0 {supply}
vss vss 0 0

* the release comes at 16 ns, once the old grant has settled even at 1000 fF
vr1 r1 0 pwl(0 0 {up1} 0 {up1+50p} {supply} {down1} {supply} {down1+50p} 0)
vr2 r2 0 pwl(0 0 {up2} 0 {up2+50p} {supply} {down2} {supply} {down2+50p} 0)

xmutex r1 r2 g1 g2 vdd vss ub_mutex2_1
cg1 g1 0 1f
cg2 g2 0 1f

bboth both 0 v=min(v(g1), v(g2))

.control
set orders = ( r1_releases r2_releases )
foreach order 1 2
  if $order eq 1
    alterparam up1 = 0.2n
    alterparam down1 = 16n
    alterparam up2 = 1n
    alterparam down2 = 100n
  else
    alterparam up2 = 0.2n
    alterparam down2 = 16n
    alterparam up1 = 1n
    alterparam down1 = 100n
  end
  reset
  set name = largest_load.{$orders[$order]}
  set lo = 1e-15
  set hi = 1000e-15
  set unsettled = 0

  * both ends first, then ten geometric halvings
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12
    if $step eq 1
      set load = $lo
    end
    if $step eq 2
      set load = $hi
    end
    if $step gt 2
      let middle = sqrt(($lo)*($hi))
      set load = "$&middle"
    end
    if $order eq 1
      alter cg1 = $load
      alter cg2 = 1f
    else
      alter cg2 = $load
      alter cg1 = 1f
    end
    tran 2p 30n

    meas tran overlap max v(both)
    meas tran g1_before find v(g1) at=15.9n
    meas tran g2_before find v(g2) at=15.9n
    meas tran g1_end find v(g1) at=30n
    meas tran g2_end find v(g2) at=30n
    let overlap_pct = 100*overlap/$&full
    set settled = 0
    if $order eq 1
      if g1_before gt 0.9*$&full
        if g2_end gt 0.9*$&full
          if g1_end lt 0.1*$&full
            set settled = 1
          end
        end
      end
    else
      if g2_before gt 0.9*$&full
        if g1_end gt 0.9*$&full
          if g2_end lt 0.1*$&full
            set settled = 1
          end
        end
      end
    end
    if $settled eq 0
      let more = $unsettled + 1
      set unsettled = "$&more"
    end
    if $step eq 1
      echo "{$name}.low_end_overlap_pct = $&overlap_pct"
      meas tran g1_half when v(g1)=$&half rise=1
      meas tran g2_half when v(g2)=$&half rise=1
      if $order eq 1
        let grant_ps = (g1_half - 0.225n)*1e12
      else
        let grant_ps = (g2_half - 0.225n)*1e12
      end
      echo "{$name}.grant_ps = $&grant_ps"
    end
    if $step eq 2
      echo "{$name}.high_end_overlap_pct = $&overlap_pct"
    end
    if $step gt 2
      if overlap_pct gt $&limit
        set hi = $load
      else
        set lo = $load
      end
    end
  end

  let low_ff = $lo*1e15
  let high_ff = $hi*1e15
  echo "{$name}.low_ff = $&low_ff"
  echo "{$name}.high_ff = $&high_ff"
  echo "{$name}.unsettled = $unsettled"
end
.endc
