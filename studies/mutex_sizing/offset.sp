* ub_mutex2_1 decision offset: the arrival gap at which the winner changes, by bisection
* supply, grant loads and models from run.py's wrapper

.csparam full = {supply}
.param lag1 = 0
.param lag2 = 0

vdd vdd 0 {supply}
vss vss 0 0

vr1 r1 0 pwl(0 0 {1n+lag1} 0 {1.05n+lag1} {supply})
vr2 r2 0 pwl(0 0 {1n+lag2} 0 {1.05n+lag2} {supply})

xmutex r1 r2 g1 g2 vdd vss ub_mutex2_1
cg1 g1 0 {load1}
cg2 g2 0 {load2}

.control
* The lead is R1's head start on R2 in seconds, negative when R2 comes first.
* Shell variables carry it across runs, since each tran starts a new plot.
set lead = -100e-15
set lo = -100e-15
set hi = 100e-15
set unsettled = 0
set steps = 0

* winners at both ends, then 14 halvings of the 200 fs bracket
foreach end 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $end eq 1
    set lead = $lo
  end
  if $end eq 2
    set lead = $hi
  end
  if $end gt 2
    let middle = (($lo) + ($hi))/2
    set lead = "$&middle"
  end
  let back = -($lead)
  set back = "$&back"
  if $lead ge 0
    alterparam lag1 = 0
    alterparam lag2 = $lead
  else
    alterparam lag1 = $back
    alterparam lag2 = 0
  end
  reset
  tran 1p 10n

  meas tran g1_end find v(g1) at=10n
  meas tran g2_end find v(g2) at=10n
  set winner = 0
  if g1_end gt 0.9*$&full
    if g2_end lt 0.1*$&full
      set winner = 1
    end
  end
  if g2_end gt 0.9*$&full
    if g1_end lt 0.1*$&full
      set winner = 2
    end
  end
  if $winner eq 0
    let more = $unsettled + 1
    set unsettled = "$&more"
  end
  if $end eq 1
    echo "offset.low_end_winner = $winner"
  end
  if $end eq 2
    echo "offset.high_end_winner = $winner"
  end
  if $end gt 2
    let more = $steps + 1
    set steps = "$&more"
    if $winner eq 1
      set hi = $lead
    end
    if $winner eq 2
      set lo = $lead
    end
  end
end

let low_fs = $lo*1e15
let high_fs = $hi*1e15
echo "offset.low_fs = $&low_fs"
echo "offset.high_fs = $&high_fs"
echo "offset.unsettled = $unsettled"
echo "offset.steps = $steps"
.endc
