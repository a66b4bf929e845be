* ub_dc2_1 glitch: a triangle of 300 ps base on the input that would switch Z, in one held state
* supply, state levels, height, step and models from run.py's wrapper
* A Z = 1 state is set with both inputs high at 1 ns and reached as one input falls at 3 ns.
* The glitch peaks at 6.15 ns, towards the other rail.

.csparam step_size = {step}

vdd vdd 0 {supply}
vss vss 0 0

va a 0 pwl(0 0 1n 0 {1n+edge} {supply*a_set} 3n {supply*a_set} {3n+edge} {supply*a_hold}
+ 6n {supply*a_hold} 6.15n {supply*a_hold+a_glitch*height} 6.3n {supply*a_hold})
vb b 0 pwl(0 0 1n 0 {1n+edge} {supply*b_set} 3n {supply*b_set} {3n+edge} {supply*b_hold}
+ 6n {supply*b_hold} 6.15n {supply*b_hold+b_glitch*height} 6.3n {supply*b_hold})

xcell a b z vdd vss ub_dc2_1
cz z 0 1f

.control
tran 1p 12n 0 $&step_size
meas tran before find v(z) at=5.9n
meas tran highest max v(z) from=5.9n to=12n
meas tran lowest min v(z) from=5.9n to=12n
echo "glitch.before_v = $&before"
echo "glitch.highest_v = $&highest"
echo "glitch.lowest_v = $&lowest"
.endc
