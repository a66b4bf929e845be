* Case 2: request against data through four empty ub_fifo4 stages with no matched delay
* supply and models from run.py's wrapper

.csparam half = {supply/2}
.csparam low = {0.2*supply}
.csparam high = {0.8*supply}

* Routed wire at the signal wire RC of ORFS's ihp-sg13g2 platform, per um
.param wire_ohm = 2.07
.param wire_ff = 0.173
.csparam wire_ff = {wire_ff}
.param hop_um = 50
.param lt_um = 100

.subckt wire in out length=50
cin in 0 {max(length*wire_ff*0.5f, 1e-18)}
rw in out {max(length*wire_ohm, 1m)}
cout out 0 {max(length*wire_ff*0.5f, 1e-18)}
.ends

* One controller and its 8-bit bank, bit 0 carrying the data
.subckt stage rin aout ain rout d q vdd vss
xctl rin aout ain rout lt vdd vss hsctl_standin
xlt lt gate wire length={lt_um}
xq0 q d gate vdd vss sg13g2_dlhq_1
xq1 q1 vss gate vdd vss sg13g2_dlhq_1
xq2 q2 vss gate vdd vss sg13g2_dlhq_1
xq3 q3 vss gate vdd vss sg13g2_dlhq_1
xq4 q4 vss gate vdd vss sg13g2_dlhq_1
xq5 q5 vss gate vdd vss sg13g2_dlhq_1
xq6 q6 vss gate vdd vss sg13g2_dlhq_1
xq7 q7 vss gate vdd vss sg13g2_dlhq_1
.ends

vdd vdd 0 {supply}
vss vss 0 0

* The producer offers data and request together at 1 ns, so the input has no bundling margin.
vrin rin0 0 pwl(0 0 1n 0 1.05n {supply})
vd d0 0 pwl(0 0 1n 0 1.05n {supply})
vaout aout3 0 0

xs0 rin0 aout0 ain0 rout0 d0 q0 vdd vss stage
xs1 rin1 aout1 ain1 rout1 d1 q1 vdd vss stage
xs2 rin2 aout2 ain2 rout2 d2 q2 vdd vss stage
xs3 rin3 aout3 ain3 rout3 d3 q3 vdd vss stage

* Request, acknowledge and data hops between neighbouring stages
xr1 rout0 rin1 wire length={hop_um}
xr2 rout1 rin2 wire length={hop_um}
xr3 rout2 rin3 wire length={hop_um}
xa0 ain1 aout0 wire length={hop_um}
xa1 ain2 aout1 wire length={hop_um}
xa2 ain3 aout2 wire length={hop_um}
xd1 q0 d1 wire length={hop_um}
xd2 q1 d2 wire length={hop_um}
xd3 q2 d3 wire length={hop_um}
cq3 q3 0 2f
crout3 rout3 0 5f

.ic v(ain0)=0 v(rout0)=0 v(ain1)=0 v(rout1)=0 v(ain2)=0 v(rout2)=0 v(ain3)=0 v(rout3)=0

.control
foreach hop 0 50 200
  alterparam hop_um = $hop
  reset
  tran 10p 7n
  let hop_cap = $hop*$&wire_ff
  echo "case2.hop{$hop}um.hop_cap_ff = $&hop_cap"

  foreach k 0 1 2 3
    meas tran d_at when v(d{$k})=$&half rise=1
    meas tran lt_at when v(xs{$k}.lt)=$&half fall=1
    meas tran x_at when v(ain{$k})=$&half rise=1
    meas tran y_at when v(rout{$k})=$&half rise=1
    meas tran q_at when v(q{$k})=$&half rise=1
    meas tran d_from when v(d{$k})=$&low rise=1
    meas tran d_to when v(d{$k})=$&high rise=1
    meas tran gate_from when v(xs{$k}.gate)=$&high fall=1
    meas tran gate_to when v(xs{$k}.gate)=$&low fall=1
    meas tran q_end find v(q{$k}) at=7n
    let d_ns = d_at*1e9
    let lt_ns = lt_at*1e9
    let x_ns = x_at*1e9
    let y_ns = y_at*1e9
    let q_ns = q_at*1e9
    let d_slew_ps = (d_to - d_from)*1e12
    let gate_slew_ps = (gate_to - gate_from)*1e12
    echo "case2.hop{$hop}um.stage{$k}.d_ns = $&d_ns"
    echo "case2.hop{$hop}um.stage{$k}.x_ns = $&x_ns"
    echo "case2.hop{$hop}um.stage{$k}.y_ns = $&y_ns"
    echo "case2.hop{$hop}um.stage{$k}.lt_fall_ns = $&lt_ns"
    echo "case2.hop{$hop}um.stage{$k}.q_ns = $&q_ns"
    echo "case2.hop{$hop}um.stage{$k}.d_slew_ps = $&d_slew_ps"
    echo "case2.hop{$hop}um.stage{$k}.gate_fall_slew_ps = $&gate_slew_ps"
    echo "case2.hop{$hop}um.stage{$k}.q_end_v = $&q_end"
  end
end
.endc
