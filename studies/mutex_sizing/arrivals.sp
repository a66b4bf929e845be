* ub_mutex2_1 arrivals: R1 and R2 rise 100 ps down to 1 fs apart, in both orders
* supply, grant loads and models from run.py's wrapper

.csparam half = {supply/2}
.csparam full = {supply}
.param lag1 = 0
.param lag2 = 0

vdd vdd 0 {supply}
vss vss 0 0

* each request rises in 50 ps, starting at 1 ns plus its lag
vr1 r1 0 pwl(0 0 {1n+lag1} 0 {1.05n+lag1} {supply})
vr2 r2 0 pwl(0 0 {1n+lag2} 0 {1.05n+lag2} {supply})

xmutex r1 r2 g1 g2 vdd vss ub_mutex2_1
cg1 g1 0 {load1}
cg2 g2 0 {load2}

* voltage both grants hold at once
bboth both 0 v=min(v(g1), v(g2))

.control
set orders = ( r1_first r2_first )
foreach order 1 2
  foreach gap 100p 10p 1p 100f 10f 1f
    if $order eq 1
      alterparam lag1 = 0
      alterparam lag2 = $gap
    else
      alterparam lag1 = $gap
      alterparam lag2 = 0
    end
    reset
    tran 1p 8n

    * the losing grant never crosses half supply, so its time prints empty
    meas tran overlap max v(both)
    meas tran g1_end find v(g1) at=8n
    meas tran g2_end find v(g2) at=8n
    meas tran r1_half when v(r1)=$&half rise=1
    meas tran r2_half when v(r2)=$&half rise=1
    meas tran g1_half when v(g1)=$&half rise=1
    meas tran g2_half when v(g2)=$&half rise=1

    let overlap_pct = 100*overlap/$&full
    let r1_ps = r1_half*1e12
    let r2_ps = r2_half*1e12
    let g1_ps = g1_half*1e12
    let g2_ps = g2_half*1e12
    set name = arrival.{$orders[$order]}.gap_{$gap}
    echo "{$name}.overlap_pct = $&overlap_pct"
    echo "{$name}.g1_end_v = $&g1_end"
    echo "{$name}.g2_end_v = $&g2_end"
    echo "{$name}.r1_ps = $&r1_ps"
    echo "{$name}.r2_ps = $&r2_ps"
    echo "{$name}.g1_ps = $&g1_ps"
    echo "{$name}.g2_ps = $&g2_ps"
  end
end
.endc
