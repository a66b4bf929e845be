* mutex bench: ub_mutex2_1 arrivals, handovers and a bisection of the decision offset, four pairs of grant loads

* grant loads: 1 fF, and the largest load Liberty allows on G1 and G2 (max_capacitance)
.param light = 1f
.param largest = 300f

* Every request edge takes 50 ps. In an arrival both requests rise from 0.2 ns, the later one
* by the pair's lead. In a handover the old request rises at 0.2 ns and the waiting one at
* 0.6 ns, and the old one falls at 5 ns. Each run lasts until every grant has settled. On the
* extracted cell the last grant reached 90 percent of VDD at 4.3 ns in an arrival and 10.0 ns
* in a handover at ss_1p08V_125C. A bisection run comes closer to the balance, and its last grant
* did so at 6.9 ns at ss_1p08V_m40C, one of the cold corners.
.param edge = 50p
.param up1 = 0.2n
.param up2 = 0.2n
.param down1 = 1
.param down2 = 1

* R1's lead over R2 for each pair, negative when R2 comes first. ngspice's shell variables keep
* six digits, so a lead is passed in two parts, the six digits and the rest as trim.
.param lead_light_light = 0
.param trim_light_light = 0
.param lead_light_largest = 0
.param trim_light_largest = 0
.param lead_largest_light = 0
.param trim_largest_light = 0
.param lead_largest_largest = 0
.param trim_largest_largest = 0

.csparam full = {vdd}
.csparam light = {light}
.csparam largest = {largest}

vdd vdd 0 {vdd}

* one mutex and one pair of requests for each pair of grant loads, named G1's load first
vr1_light_light r1_light_light 0 pwl(0 0 {up1+max(-lead_light_light-trim_light_light,0)} 0
+ {up1+max(-lead_light_light-trim_light_light,0)+edge} {vdd} {down1} {vdd} {down1+edge} 0)
vr2_light_light r2_light_light 0 pwl(0 0 {up2+max(lead_light_light+trim_light_light,0)} 0
+ {up2+max(lead_light_light+trim_light_light,0)+edge} {vdd} {down2} {vdd} {down2+edge} 0)
xlight_light r1_light_light r2_light_light g1_light_light g2_light_light vdd 0 ub_mutex2_1
cg1_light_light g1_light_light 0 {light}
cg2_light_light g2_light_light 0 {light}

vr1_light_largest r1_light_largest 0 pwl(0 0 {up1+max(-lead_light_largest-trim_light_largest,0)} 0
+ {up1+max(-lead_light_largest-trim_light_largest,0)+edge} {vdd} {down1} {vdd} {down1+edge} 0)
vr2_light_largest r2_light_largest 0 pwl(0 0 {up2+max(lead_light_largest+trim_light_largest,0)} 0
+ {up2+max(lead_light_largest+trim_light_largest,0)+edge} {vdd} {down2} {vdd} {down2+edge} 0)
xlight_largest r1_light_largest r2_light_largest g1_light_largest g2_light_largest vdd 0 ub_mutex2_1
cg1_light_largest g1_light_largest 0 {light}
cg2_light_largest g2_light_largest 0 {largest}

vr1_largest_light r1_largest_light 0 pwl(0 0 {up1+max(-lead_largest_light-trim_largest_light,0)} 0
+ {up1+max(-lead_largest_light-trim_largest_light,0)+edge} {vdd} {down1} {vdd} {down1+edge} 0)
vr2_largest_light r2_largest_light 0 pwl(0 0 {up2+max(lead_largest_light+trim_largest_light,0)} 0
+ {up2+max(lead_largest_light+trim_largest_light,0)+edge} {vdd} {down2} {vdd} {down2+edge} 0)
xlargest_light r1_largest_light r2_largest_light g1_largest_light g2_largest_light vdd 0 ub_mutex2_1
cg1_largest_light g1_largest_light 0 {largest}
cg2_largest_light g2_largest_light 0 {light}

vr1_largest_largest r1_largest_largest 0 pwl(0 0 {up1+max(-lead_largest_largest-trim_largest_largest,0)} 0
+ {up1+max(-lead_largest_largest-trim_largest_largest,0)+edge} {vdd} {down1} {vdd} {down1+edge} 0)
vr2_largest_largest r2_largest_largest 0 pwl(0 0 {up2+max(lead_largest_largest+trim_largest_largest,0)} 0
+ {up2+max(lead_largest_largest+trim_largest_largest,0)+edge} {vdd} {down2} {vdd} {down2+edge} 0)
xlargest_largest r1_largest_largest r2_largest_largest g1_largest_largest g2_largest_largest vdd 0 ub_mutex2_1
cg1_largest_largest g1_largest_largest 0 {largest}
cg2_largest_largest g2_largest_largest 0 {largest}

.control
* Arrivals and handovers step at most 5 ps, which kept each resolution time on the schematic
* within 1 ps of a 1 ps step's. Once a run is quiet, ngspice steps on a fixed grid whose phase
* its last breakpoint set. Where a stop lay on that grid (6 ns, and 6.0025 ns after a 100 ps
* lead), the summed steps ended just short of it and the last, tiny step failed as too small,
* so every stop lies 1.3 ps past a round time.
set step = 5p
set arrival_stop = 6.0013n
set handover_stop = 11.5013n
set release = 5n
set pairs = ( light_light light_largest largest_light largest_largest )

* The bisection needs far tighter numerics than the default reltol of 1e-3 (see Bisection)
set bisection_step = 50p
set bisection_stop = 9.0013n
set bisection_reltol = 1e-7

* Each pair's bracket on R1's lead, from -100 ps (G2 wins) to +100 ps (G1 wins). Vectors made
* before the first tran live in the const plot, which every later plot sees, so the brackets
* outlast each run. A vector first made after a tran would vanish with the next run's plot.
foreach pair $pairs
  let low_{$pair} = -100e-12
  let high_{$pair} = 100e-12
end
let middle = 0
let trim = 0
let g1_end = 0

* wrdata writes one time column, named vectors and 16 digits, so that a 1 fs lead shows
set wr_singlescale
set wr_vecnames
set numdgt = 15
set waves = ( )
foreach pair $pairs
  set waves = ( $waves v(r1_{$pair}) v(r2_{$pair}) v(g1_{$pair}) v(g2_{$pair}) )
end

* ubod.benches.mutex reads mutex_runs.txt and one waveform file for each run. A bisection line
* gives the lead to six digits only, and the post script takes the exact lead from the waveforms.
echo "vdd $&full" > mutex_runs.txt
echo "loads $&light $&largest" >> mutex_runs.txt
echo "kind case pair lead_s file" >> mutex_runs.txt

* Arrivals: R1 first, then R2 first, every pair at the same lead.
set orders = ( r1_first r2_first )
foreach first 1 2
  set order = $orders[$first]
  foreach gap 100p 10p 1p 100f 10f 1f
    let lead = $gap
    if $first eq 2
      let lead = -$gap
    end
    foreach pair $pairs
      alterparam lead_{$pair} = $&lead
    end
    reset
    tran $step $arrival_stop
    set file = mutex_arrival_{$order}_{$gap}.txt
    wrdata $file $waves
    foreach pair $pairs
      echo "arrival {$order}_{$gap} $pair $&lead $file" >> mutex_runs.txt
    end
  end
end

* Handovers: the old request falls while the other waits, R1 released, then R2 released.
foreach pair $pairs
  alterparam lead_{$pair} = 0
end
set orders = ( r1_releases r2_releases )
foreach released 1 2
  set order = $orders[$released]
  if $released eq 1
    alterparam up1 = 0.2n
    alterparam up2 = 0.6n
    alterparam down1 = $release
    alterparam down2 = 1
  else
    alterparam up1 = 0.6n
    alterparam up2 = 0.2n
    alterparam down1 = 1
    alterparam down2 = $release
  end
  reset
  tran $step $handover_stop
  set file = mutex_handover_{$order}.txt
  wrdata $file $waves
  foreach pair $pairs
    echo "handover $order $pair - $file" >> mutex_runs.txt
  end
end

* Bisection: every pair runs an arrival at the middle of its own bracket, and the grant that
* wins moves that end of the bracket. After 22 halvings the bracket is 200 ps / 2^22, 0.048 fs,
* wide. At a reltol of 1e-3 or 1e-4 a 5 ps step put the 1 fF pair's offset 35 fs from where a
* 1 ps step put it and a 20 ps step 500 to 800 fs away, and near the offset the resolution times
* scattered by tens of ps. At 1e-7 steps of 1 to 100 ps agreed within 0.6 fs. reset puts back
* the deck's options, so the reltol is set again after each one.
alterparam up1 = 0.2n
alterparam up2 = 0.2n
alterparam down1 = 1
alterparam down2 = 1
foreach halving 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22
  foreach pair $pairs
    let middle = (low_{$pair} + high_{$pair}) / 2
    set coarse = "$&middle"
    let trim = middle - ($coarse)
    alterparam lead_{$pair} = $coarse
    alterparam trim_{$pair} = $&trim
  end
  reset
  option reltol = $bisection_reltol
  tran $bisection_step $bisection_stop
  set file = mutex_bisection_{$halving}.txt
  wrdata $file $waves
  foreach pair $pairs
    let middle = (low_{$pair} + high_{$pair}) / 2
    set coarse = "$&middle"
    echo "bisection $halving $pair $coarse $file" >> mutex_runs.txt
    let g1_end = v(g1_{$pair})[length(time) - 1]
    if g1_end > full / 2
      let high_{$pair} = middle
    else
      let low_{$pair} = middle
    end
  end
end
.endc

.end
