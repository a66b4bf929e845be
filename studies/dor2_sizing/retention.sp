* ub_dor2_1 retention: five states that leave Z or N_DYN to a keeper, each entered through input edges, then held
* supply, load, edge, the stalled token's pulse width, window and models from run.py's wrapper
* A state is named after EN, A, B and Z while held. Every entry ends by 6 ns.

.csparam stop = {stop}
.csparam maxstep = {maxstep}

* Trapezoidal steps ring from point to point once the step is microseconds long, and gear does not.
* A tight trtol and reltol keep the slow drift of a lost state to steps short enough to interpolate.
.options method=gear trtol=1 reltol=1e-4

vss vss 0 0

* set, held through precharge, then A falls and clears Z
ven_en0_a0_b0_z0 en_en0_a0_b0_z0 0 pwl(0 0 1n 0 {1n+edge} {supply} 3n {supply} {3n+edge} 0)
va_en0_a0_b0_z0 a_en0_a0_b0_z0 0 pwl(0 0 2n 0 {2n+edge} {supply} 5n {supply} {5n+edge} 0)
* set, then EN falls with A still high
ven_en0_a1_b0_z1 en_en0_a1_b0_z1 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} {4n+edge} 0)
va_en0_a1_b0_z1 a_en0_a1_b0_z1 0 pwl(0 0 2n 0 {2n+edge} {supply})
* set, precharged and cleared, then A rises again in precharge
ven_en0_a1_b0_z0 en_en0_a1_b0_z0 0 pwl(0 0 1n 0 {1n+edge} {supply} 2.5n {supply} {2.5n+edge} 0)
va_en0_a1_b0_z0 a_en0_a1_b0_z0 0 pwl(0 0 1.5n 0 {1.5n+edge} {supply} 3.5n {supply} {3.5n+edge} 0
+ 5n 0 {5n+edge} {supply})
* set, precharged and cleared, then EN rises with A and B low
ven_en1_a0_b0_z0 en_en1_a0_b0_z0 0 pwl(0 0 1n 0 {1n+edge} {supply} 2.5n {supply} {2.5n+edge} 0
+ 5n 0 {5n+edge} {supply})
va_en1_a0_b0_z0 a_en1_a0_b0_z0 0 pwl(0 0 1.5n 0 {1.5n+edge} {supply} 3.5n {supply} {3.5n+edge} 0)
* the stalled token, set by a pulse whose half-supply crossings are WIDTH apart, drawn as in pulse.sp
.param peak = {min(1, 0.5 + width/(2*edge))}
.param top = {3n - edge/2 + peak*edge}
.param bottom = {max(3n + width + edge/2 - peak*edge, top + 0.1p)}
ven_en1_a0_b0_z1 en_en1_a0_b0_z1 0 pwl(0 0 1n 0 {1n+edge} {supply})
va_en1_a0_b0_z1 a_en1_a0_b0_z1 0 pwl(0 0 {3n-edge/2} 0 {top} {peak*supply} {bottom} {peak*supply}
+ {3n+width+edge/2} 0)

* one supply each, so that each state's leakage is its own
vdd_en0_a0_b0_z0 vdd_en0_a0_b0_z0 0 {supply}
vdd_en0_a1_b0_z1 vdd_en0_a1_b0_z1 0 {supply}
vdd_en0_a1_b0_z0 vdd_en0_a1_b0_z0 0 {supply}
vdd_en1_a0_b0_z0 vdd_en1_a0_b0_z0 0 {supply}
vdd_en1_a0_b0_z1 vdd_en1_a0_b0_z1 0 {supply}

* B stays low throughout, and a source per copy lets the runner read every input alike
vb_en0_a0_b0_z0 b_en0_a0_b0_z0 0 0
vb_en0_a1_b0_z1 b_en0_a1_b0_z1 0 0
vb_en0_a1_b0_z0 b_en0_a1_b0_z0 0 0
vb_en1_a0_b0_z0 b_en1_a0_b0_z0 0 0
vb_en1_a0_b0_z1 b_en1_a0_b0_z1 0 0

x_en0_a0_b0_z0 a_en0_a0_b0_z0 b_en0_a0_b0_z0 en_en0_a0_b0_z0 z_en0_a0_b0_z0 vdd_en0_a0_b0_z0 vss ub_dor2_1
x_en0_a1_b0_z1 a_en0_a1_b0_z1 b_en0_a1_b0_z1 en_en0_a1_b0_z1 z_en0_a1_b0_z1 vdd_en0_a1_b0_z1 vss ub_dor2_1
x_en0_a1_b0_z0 a_en0_a1_b0_z0 b_en0_a1_b0_z0 en_en0_a1_b0_z0 z_en0_a1_b0_z0 vdd_en0_a1_b0_z0 vss ub_dor2_1
x_en1_a0_b0_z0 a_en1_a0_b0_z0 b_en1_a0_b0_z0 en_en1_a0_b0_z0 z_en1_a0_b0_z0 vdd_en1_a0_b0_z0 vss ub_dor2_1
x_en1_a0_b0_z1 a_en1_a0_b0_z1 b_en1_a0_b0_z1 en_en1_a0_b0_z1 z_en1_a0_b0_z1 vdd_en1_a0_b0_z1 vss ub_dor2_1
cz_en0_a0_b0_z0 z_en0_a0_b0_z0 0 {load}
cz_en0_a1_b0_z1 z_en0_a1_b0_z1 0 {load}
cz_en0_a1_b0_z0 z_en0_a1_b0_z0 0 {load}
cz_en1_a0_b0_z0 z_en1_a0_b0_z0 0 {load}
cz_en1_a0_b0_z1 z_en1_a0_b0_z1 0 {load}

.control
set wr_singlescale
set wr_vecnames
* The step grows to maxstep once the inputs are still, which keeps a 20 ms hold to about a thousand points.
tran 10p $&stop 0 $&maxstep
wrdata retention.txt
+ v(en_en0_a0_b0_z0) v(a_en0_a0_b0_z0) v(b_en0_a0_b0_z0) v(z_en0_a0_b0_z0) i(vdd_en0_a0_b0_z0)
+ v(en_en0_a1_b0_z1) v(a_en0_a1_b0_z1) v(b_en0_a1_b0_z1) v(z_en0_a1_b0_z1) i(vdd_en0_a1_b0_z1)
+ v(en_en0_a1_b0_z0) v(a_en0_a1_b0_z0) v(b_en0_a1_b0_z0) v(z_en0_a1_b0_z0) i(vdd_en0_a1_b0_z0)
+ v(en_en1_a0_b0_z0) v(a_en1_a0_b0_z0) v(b_en1_a0_b0_z0) v(z_en1_a0_b0_z0) i(vdd_en1_a0_b0_z0)
+ v(en_en1_a0_b0_z1) v(a_en1_a0_b0_z1) v(b_en1_a0_b0_z1) v(z_en1_a0_b0_z1) i(vdd_en1_a0_b0_z1)
.endc
