* Domino stages in evaluation: A rises and Z rises, 39 fF on Z, A's edge the 174 ps slew
* supply, load, edge, arrival (A's half-supply crossing), step and models from run.py's wrapper
* EN rises at 1 ns from a precharged start. Each delay is read twice, by .meas here and by run.py
* from the waveforms.

.csparam half = {supply/2}
.csparam stop = {arrival + 3n}
.csparam step_size = {step}

vdd vdd 0 {supply}
vss vss 0 0
vlow low 0 0
ven en 0 pwl(0 0 1n 0 {1n+edge} {supply})
va a 0 pwl(0 0 {arrival-edge/2} 0 {arrival+edge/2} {supply})

x_ub_dor2_1 a low en z_ub_dor2_1 vdd vss ub_dor2_1
x_dom_footless_bare a low en z_dom_footless_bare vdd vss dom_footless_bare
x_dom_footless_keeper a low en z_dom_footless_keeper vdd vss dom_footless_keeper
x_dom_footed_keeper a low en z_dom_footed_keeper vdd vss dom_footed_keeper

cz_ub_dor2_1 z_ub_dor2_1 0 {load}
cz_dom_footless_bare z_dom_footless_bare 0 {load}
cz_dom_footless_keeper z_dom_footless_keeper 0 {load}
cz_dom_footed_keeper z_dom_footed_keeper 0 {load}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&step_size
wrdata delay.txt v(a) v(z_ub_dor2_1) v(z_dom_footless_bare) v(z_dom_footless_keeper) v(z_dom_footed_keeper)
meas tran ub_dor2_1 trig v(a) val=$&half rise=1 targ v(z_ub_dor2_1) val=$&half rise=1
meas tran dom_footless_bare trig v(a) val=$&half rise=1 targ v(z_dom_footless_bare) val=$&half rise=1
meas tran dom_footless_keeper trig v(a) val=$&half rise=1 targ v(z_dom_footless_keeper) val=$&half rise=1
meas tran dom_footed_keeper trig v(a) val=$&half rise=1 targ v(z_dom_footed_keeper) val=$&half rise=1
let ub_dor2_1_ps = ub_dor2_1*1e12
let dom_footless_bare_ps = dom_footless_bare*1e12
let dom_footless_keeper_ps = dom_footless_keeper*1e12
let dom_footed_keeper_ps = dom_footed_keeper*1e12
echo "delay.ub_dor2_1_ps = $&ub_dor2_1_ps"
echo "delay.dom_footless_bare_ps = $&dom_footless_bare_ps"
echo "delay.dom_footless_keeper_ps = $&dom_footless_keeper_ps"
echo "delay.dom_footed_keeper_ps = $&dom_footed_keeper_ps"
.endc
