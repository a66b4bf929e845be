* Case 1: ub_hsctl_1's latch-open pulse when a full stage drains with RIN held high
* supply and models from run.py's wrapper

.csparam half = {supply/2}
.csparam low = {0.2*supply}
.csparam high = {0.8*supply}

vdd vdd 0 {supply}
vss vss 0 0

* Token 1 fills the stage, token 2 waits with RIN high while AOUT releases the stage.
vrin rin 0 pwl(0 0 1n 0 1.05n {supply} 3n {supply} 3.05n 0 5n 0 5.05n {supply} 13n {supply} 13.05n 0)
vaout aout 0 pwl(0 0 7n 0 7.05n {supply} 11n {supply} 11.05n 0 15n 0 15.05n {supply})
vd d 0 pwl(0 0 4.5n 0 4.55n {supply})

xctl rin aout ain rout lt vdd vss hsctl_standin
cain ain 0 5f
crout rout 0 5f

* LT route as one pi section, with the GATE pins at the far end
cnear lt 0 1e-18
rwire lt lt_far 1m
cfar lt_far 0 1e-18

xq0 q d lt_far vdd vss sg13g2_dlhq_1
xq1 q1 vss lt_far vdd vss sg13g2_dlhq_1
xq2 q2 vss lt_far vdd vss sg13g2_dlhq_1
xq3 q3 vss lt_far vdd vss sg13g2_dlhq_1
xq4 q4 vss lt_far vdd vss sg13g2_dlhq_1
xq5 q5 vss lt_far vdd vss sg13g2_dlhq_1
xq6 q6 vss lt_far vdd vss sg13g2_dlhq_1
xq7 q7 vss lt_far vdd vss sg13g2_dlhq_1
cq q 0 2f

.ic v(ain)=0 v(rout)=0

.control
* gate8_wire adds 100 um of route at the ORFS signal wire RC (2.07 ohm and 0.173 fF per um).
* lump300f puts 283 fF beside the eight GATE pins (2.13 fF each in the kit's Liberty), 300 fF in all.
set loads = ( gate8 gate8_wire lump300f )
set rvals = ( 1m 207 1m )
set cnears = ( 1e-18 8.65f 1e-18 )
set cfars = ( 1e-18 8.65f 283f )

let index = 1
foreach load $loads
  alter rwire = $rvals[$&index]
  alter cnear = $cnears[$&index]
  alter cfar = $cfars[$&index]
  tran 10p 24n

  * pulse window, while AOUT is high
  meas tran y_fall when v(rout)=$&half fall=1 from=6.9n to=10.9n
  meas tran x_rise when v(ain)=$&half rise=1 from=6.9n to=10.9n
  meas tran lt_peak max v(lt_far) from=6.9n to=10.9n
  meas tran lt_up when v(lt_far)=$&half rise=1 from=6.9n to=10.9n
  meas tran lt_down when v(lt_far)=$&half fall=1 from=6.9n to=10.9n
  meas tran q_after find v(q) at=10.9n

  * The drain at 15 ns gives LT's ordinary rise and shows the latch follows D.
  meas tran slew_from when v(lt_far)=$&low rise=1 from=14.9n to=24n
  meas tran slew_to when v(lt_far)=$&high rise=1 from=14.9n to=24n
  meas tran q_end find v(q) at=24n

  let gap = (x_rise - y_fall)*1e12
  let up = lt_up*1e9
  let down = lt_down*1e9
  let slew = (slew_to - slew_from)*1e12
  echo "case1.{$load}.internal_gap_ps = $&gap"
  echo "case1.{$load}.lt_peak_v = $&lt_peak"
  echo "case1.{$load}.lt_up_ns = $&up"
  echo "case1.{$load}.lt_down_ns = $&down"
  echo "case1.{$load}.q_after_v = $&q_after"
  echo "case1.{$load}.lt_rise_slew_ps = $&slew"
  echo "case1.{$load}.q_end_v = $&q_end"
  let index = index + 1
end
.endc
