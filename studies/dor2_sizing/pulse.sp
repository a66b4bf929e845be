* ub_dor2_1 pulse: one pulse on A or B while EN = 1, from A = B = 0 and Z = 0
* supply, load, width, ramp, the pulsed pin (a_pulse, b_pulse), tail, step and models from run.py's wrapper
* EN rises at 0.5 ns and the pulse's rising edge crosses half supply at 2 ns. The pulse's two edges keep
* their ramp, so a pulse narrower than its ramp becomes a runt whose half-supply crossings are still
* WIDTH apart.

.param start = 2n
.param peak = {min(1, 0.5 + width/(2*ramp))}
.param top = {start - ramp/2 + peak*ramp}
.param bottom = {max(start + width + ramp/2 - peak*ramp, top + 0.1p)}
.csparam stop = {start + width + tail}
.csparam step_size = {step}

vdd vdd 0 {supply}
vss vss 0 0

ven en 0 pwl(0 0 0.5n 0 {0.5n+edge} {supply})
vpulse pulse 0 pwl(0 0 {start-ramp/2} 0 {top} {peak*supply} {bottom} {peak*supply} {start+width+ramp/2} 0)
ba a 0 v = {a_pulse}*v(pulse)
bb b 0 v = {b_pulse}*v(pulse)

xcell a b en z vdd vss ub_dor2_1
cz z 0 {load}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&step_size
wrdata pulse.txt v(a) v(b) v(z)
.endc
