* Case 4: ub_dor2_1 stalled in evaluation with EN = 1, A = B = 0 and Z = 1
* supply and models from run.py's wrapper

.param window = 20m
.csparam window = {window}
.csparam tenth_below = {0.9*supply}

vdd vdd 0 {supply}
vss vss 0 0

* Precharge until 1 ns, evaluate from 1 ns, A pulses high to set Z, then the token stalls.
ven en 0 pwl(0 0 1n 0 1.05n {supply})
va a 0 pwl(0 0 2n 0 2.05n {supply} 3n {supply} 3.05n 0)
vb b 0 0

xdor a b en z vdd vss dor2_standin
cz z 0 5f

* N_DYN tie, open until the reference run
vtie tie 0 0
rtie xdor.n_dyn tie 1e15

.control
* The state is set within 4 ns and then held, so the step may grow to 10 us.
tran 1n $&window 0 10u

meas tran z_set find v(z) at=5n
meas tran ndyn_set find v(xdor.n_dyn) at=5n
meas tran z_1us find v(z) at=1u
meas tran z_end find v(z) at=$&window
meas tran z_least min v(z) from=5n to=$&window
meas tran ndyn_1us find v(xdor.n_dyn) at=1u
meas tran ndyn_100us find v(xdor.n_dyn) at=100u
meas tran ndyn_end find v(xdor.n_dyn) at=$&window
meas tran ndyn_most max v(xdor.n_dyn) from=5n to=$&window
meas tran nfoot_end find v(xdor.n_foot) at=$&window
meas tran supply_current find i(vdd) at=$&window
meas tran z_lost when v(z)=$&tenth_below fall=1 from=5n to=$&window

let window_ms = $&window*1e3
let lost_ms = z_lost*1e3
let supply_ua = -supply_current*1e6
echo "case4.window_ms = $&window_ms"
echo "case4.z_set_v = $&z_set"
echo "case4.ndyn_set_v = $&ndyn_set"
echo "case4.z_1us_v = $&z_1us"
echo "case4.z_end_v = $&z_end"
echo "case4.z_least_v = $&z_least"
echo "case4.ndyn_1us_v = $&ndyn_1us"
echo "case4.ndyn_100us_v = $&ndyn_100us"
echo "case4.ndyn_end_v = $&ndyn_end"
echo "case4.ndyn_most_v = $&ndyn_most"
echo "case4.nfoot_end_v = $&nfoot_end"
echo "case4.supply_ua = $&supply_ua"
echo "case4.z_lost_ms = $&lost_ms"

* Same state with N_DYN tied low, for the supply current a held node would draw
alter rtie = 1
tran 1n $&window 0 10u
meas tran supply_current find i(vdd) at=$&window
meas tran z_end find v(z) at=$&window
let supply_ua = -supply_current*1e6
echo "case4.tied.supply_ua = $&supply_ua"
echo "case4.tied.z_end_v = $&z_end"
.endc
