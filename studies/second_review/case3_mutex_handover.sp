* Case 3: ub_mutex2_1 handover, R1 released while R2 waits, grant loads in all four pairs
* supply and models from run.py's wrapper

.csparam half = {supply/2}
.csparam full = {supply}

vdd vdd 0 {supply}
vss vss 0 0

* R1 wins alone, R2 arrives while G1 is held, then R1 falls at 10 ns.
* G1 takes several ns to rise into 300 fF, so R1 is held long enough for it to settle.
vr1 r1 0 pwl(0 0 0.2n 0 0.25n {supply} 10n {supply} 10.05n 0)
vr2 r2 0 pwl(0 0 1n 0 1.05n {supply})

xmutex r1 r2 g1 g2 vdd vss mutex_standin
cg1 g1 0 1f
cg2 g2 0 1f

* voltage both grants hold at once
bboth both 0 v=min(v(g1), v(g2))

.control
set pairs = ( g1_1f_g2_1f g1_1f_g2_300f g1_300f_g2_1f g1_300f_g2_300f )
set g1caps = ( 1f 1f 300f 300f )
set g2caps = ( 1f 300f 1f 300f )

let index = 1
foreach pair $pairs
  alter cg1 = $g1caps[$&index]
  alter cg2 = $g2caps[$&index]
  tran 5p 20n

  meas tran g1_before find v(g1) at=9.9n
  meas tran g2_before find v(g2) at=9.9n
  meas tran overlap max v(both) from=9.9n to=20n
  meas tran g1_fall when v(g1)=$&half fall=1 from=9.9n to=20n
  meas tran g2_rise when v(g2)=$&half rise=1 from=9.9n to=20n
  meas tran g2_end find v(g2) at=20n

  let overlap_pct = 100*overlap/$&full
  let g1_fall_ns = g1_fall*1e9
  let g2_rise_ns = g2_rise*1e9
  echo "case3.{$pair}.g1_before_v = $&g1_before"
  echo "case3.{$pair}.g2_before_v = $&g2_before"
  echo "case3.{$pair}.overlap_v = $&overlap"
  echo "case3.{$pair}.overlap_pct = $&overlap_pct"
  echo "case3.{$pair}.g1_fall_ns = $&g1_fall_ns"
  echo "case3.{$pair}.g2_rise_ns = $&g2_rise_ns"
  echo "case3.{$pair}.g2_end_v = $&g2_end"
  let index = index + 1
end

* load sweep for max_capacitance, new grant at 1 fF or equal to the old
foreach load 2f 5f 10f 20f 50f
  alter cg1 = $load
  alter cg2 = 1f
  tran 5p 20n
  meas tran overlap max v(both) from=9.9n to=20n
  let overlap_pct = 100*overlap/$&full
  echo "case3.sweep_g1_{$load}_g2_1f.overlap_pct = $&overlap_pct"
  alter cg2 = $load
  tran 5p 20n
  meas tran overlap max v(both) from=9.9n to=20n
  let overlap_pct = 100*overlap/$&full
  echo "case3.sweep_g1_{$load}_g2_{$load}.overlap_pct = $&overlap_pct"
end
.endc
