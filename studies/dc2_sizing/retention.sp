* ub_dc2_1 retention: each of the six stable states entered through its own input sequence, then held
* supply, load, edge, window and models from run.py's wrapper
* A state is named after Z, A and B while held. Every entry ends by 6 ns.

.csparam stop = {stop}
.csparam maxstep = {maxstep}

* Trapezoidal steps ring from point to point once the step is microseconds long, and gear does not.
* A tight trtol and reltol keep the slow drift of a lost state to steps short enough to interpolate.
.options method=gear trtol=1 reltol=1e-4

vss vss 0 0

* through a whole cycle, set and reset
va_z0_a0_b0 a_z0_a0_b0 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} {4n+edge} 0)
vb_z0_a0_b0 b_z0_a0_b0 0 pwl(0 0 2n 0 {2n+edge} {supply} 5n {supply} {5n+edge} 0)
* B's pulse leaves N_SET low before A shares it with N_DYN
va_z0_a1_b0 a_z0_a1_b0 0 pwl(0 0 5n 0 {5n+edge} {supply})
vb_z0_a1_b0 b_z0_a1_b0 0 pwl(0 0 1n 0 {1n+edge} {supply} 3n {supply} {3n+edge} 0)
* A's pulse leaves N_SET charged
va_z0_a0_b1 a_z0_a0_b1 0 pwl(0 0 1n 0 {1n+edge} {supply} 3n {supply} {3n+edge} 0)
vb_z0_a0_b1 b_z0_a0_b1 0 pwl(0 0 5n 0 {5n+edge} {supply})
va_z1_a1_b1 a_z1_a1_b1 0 pwl(0 0 1n 0 {1n+edge} {supply})
vb_z1_a1_b1 b_z1_a1_b1 0 pwl(0 0 5n 0 {5n+edge} {supply})
* set, then the other input falls and N_PRE shares its charge with N_DYN
va_z1_a1_b0 a_z1_a1_b0 0 pwl(0 0 1n 0 {1n+edge} {supply})
vb_z1_a1_b0 b_z1_a1_b0 0 pwl(0 0 3n 0 {3n+edge} {supply} 5n {supply} {5n+edge} 0)
va_z1_a0_b1 a_z1_a0_b1 0 pwl(0 0 3n 0 {3n+edge} {supply} 5n {supply} {5n+edge} 0)
vb_z1_a0_b1 b_z1_a0_b1 0 pwl(0 0 1n 0 {1n+edge} {supply})

* one supply each, so that each state's leakage is its own
vdd_z0_a0_b0 vdd_z0_a0_b0 0 {supply}
vdd_z0_a1_b0 vdd_z0_a1_b0 0 {supply}
vdd_z0_a0_b1 vdd_z0_a0_b1 0 {supply}
vdd_z1_a1_b1 vdd_z1_a1_b1 0 {supply}
vdd_z1_a1_b0 vdd_z1_a1_b0 0 {supply}
vdd_z1_a0_b1 vdd_z1_a0_b1 0 {supply}

x_z0_a0_b0 a_z0_a0_b0 b_z0_a0_b0 z_z0_a0_b0 vdd_z0_a0_b0 vss ub_dc2_1
x_z0_a1_b0 a_z0_a1_b0 b_z0_a1_b0 z_z0_a1_b0 vdd_z0_a1_b0 vss ub_dc2_1
x_z0_a0_b1 a_z0_a0_b1 b_z0_a0_b1 z_z0_a0_b1 vdd_z0_a0_b1 vss ub_dc2_1
x_z1_a1_b1 a_z1_a1_b1 b_z1_a1_b1 z_z1_a1_b1 vdd_z1_a1_b1 vss ub_dc2_1
x_z1_a1_b0 a_z1_a1_b0 b_z1_a1_b0 z_z1_a1_b0 vdd_z1_a1_b0 vss ub_dc2_1
x_z1_a0_b1 a_z1_a0_b1 b_z1_a0_b1 z_z1_a0_b1 vdd_z1_a0_b1 vss ub_dc2_1
cz_z0_a0_b0 z_z0_a0_b0 0 {load}
cz_z0_a1_b0 z_z0_a1_b0 0 {load}
cz_z0_a0_b1 z_z0_a0_b1 0 {load}
cz_z1_a1_b1 z_z1_a1_b1 0 {load}
cz_z1_a1_b0 z_z1_a1_b0 0 {load}
cz_z1_a0_b1 z_z1_a0_b1 0 {load}

.control
set wr_singlescale
set wr_vecnames
* The step grows to maxstep once the inputs are still, which keeps a 20 ms hold to about a thousand points.
tran 10p $&stop 0 $&maxstep
wrdata retention.txt
+ v(a_z0_a0_b0) v(b_z0_a0_b0) v(z_z0_a0_b0) i(vdd_z0_a0_b0)
+ v(a_z0_a1_b0) v(b_z0_a1_b0) v(z_z0_a1_b0) i(vdd_z0_a1_b0)
+ v(a_z0_a0_b1) v(b_z0_a0_b1) v(z_z0_a0_b1) i(vdd_z0_a0_b1)
+ v(a_z1_a1_b1) v(b_z1_a1_b1) v(z_z1_a1_b1) i(vdd_z1_a1_b1)
+ v(a_z1_a1_b0) v(b_z1_a1_b0) v(z_z1_a1_b0) i(vdd_z1_a1_b0)
+ v(a_z1_a0_b1) v(b_z1_a0_b1) v(z_z1_a0_b1) i(vdd_z1_a0_b1)
.endc
