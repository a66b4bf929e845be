* ub_dc2_1 leakage: the six stable states with the inputs held from the start, Z and N_DYN set by .ic
* supply and models from run.py's wrapper
* A second simulation of the retention deck's end currents, without its input sequences.

.csparam window = 1m

* Trapezoidal steps ring from point to point once the step is microseconds long, and gear does not.
.options method=gear

vss vss 0 0
vhigh high 0 {supply}
vlow low 0 0

vdd_z0_a0_b0 vdd_z0_a0_b0 0 {supply}
vdd_z0_a1_b0 vdd_z0_a1_b0 0 {supply}
vdd_z0_a0_b1 vdd_z0_a0_b1 0 {supply}
vdd_z1_a1_b1 vdd_z1_a1_b1 0 {supply}
vdd_z1_a1_b0 vdd_z1_a1_b0 0 {supply}
vdd_z1_a0_b1 vdd_z1_a0_b1 0 {supply}

x_z0_a0_b0 low low z_z0_a0_b0 vdd_z0_a0_b0 vss ub_dc2_1
x_z0_a1_b0 high low z_z0_a1_b0 vdd_z0_a1_b0 vss ub_dc2_1
x_z0_a0_b1 low high z_z0_a0_b1 vdd_z0_a0_b1 vss ub_dc2_1
x_z1_a1_b1 high high z_z1_a1_b1 vdd_z1_a1_b1 vss ub_dc2_1
x_z1_a1_b0 high low z_z1_a1_b0 vdd_z1_a1_b0 vss ub_dc2_1
x_z1_a0_b1 low high z_z1_a0_b1 vdd_z1_a0_b1 vss ub_dc2_1

.ic v(z_z0_a0_b0)=0 v(x_z0_a0_b0.n_dyn)={supply}
.ic v(z_z0_a1_b0)=0 v(x_z0_a1_b0.n_dyn)={supply}
.ic v(z_z0_a0_b1)=0 v(x_z0_a0_b1.n_dyn)={supply}
.ic v(z_z1_a1_b1)={supply} v(x_z1_a1_b1.n_dyn)=0
.ic v(z_z1_a1_b0)={supply} v(x_z1_a1_b0.n_dyn)=0
.ic v(z_z1_a0_b1)={supply} v(x_z1_a0_b1.n_dyn)=0

.control
* internal nodes settle within tens of microseconds
tran 1n $&window 0 10u
meas tran current_z0_a0_b0 find i(vdd_z0_a0_b0) at=$&window
meas tran level_z0_a0_b0 find v(z_z0_a0_b0) at=$&window
meas tran current_z0_a1_b0 find i(vdd_z0_a1_b0) at=$&window
meas tran level_z0_a1_b0 find v(z_z0_a1_b0) at=$&window
meas tran current_z0_a0_b1 find i(vdd_z0_a0_b1) at=$&window
meas tran level_z0_a0_b1 find v(z_z0_a0_b1) at=$&window
meas tran current_z1_a1_b1 find i(vdd_z1_a1_b1) at=$&window
meas tran level_z1_a1_b1 find v(z_z1_a1_b1) at=$&window
meas tran current_z1_a1_b0 find i(vdd_z1_a1_b0) at=$&window
meas tran level_z1_a1_b0 find v(z_z1_a1_b0) at=$&window
meas tran current_z1_a0_b1 find i(vdd_z1_a0_b1) at=$&window
meas tran level_z1_a0_b1 find v(z_z1_a0_b1) at=$&window
let current_na_z0_a0_b0 = -current_z0_a0_b0*1e9
echo "leakage.z0_a0_b0.current_na = $&current_na_z0_a0_b0"
echo "leakage.z0_a0_b0.z_v = $&level_z0_a0_b0"
let current_na_z0_a1_b0 = -current_z0_a1_b0*1e9
echo "leakage.z0_a1_b0.current_na = $&current_na_z0_a1_b0"
echo "leakage.z0_a1_b0.z_v = $&level_z0_a1_b0"
let current_na_z0_a0_b1 = -current_z0_a0_b1*1e9
echo "leakage.z0_a0_b1.current_na = $&current_na_z0_a0_b1"
echo "leakage.z0_a0_b1.z_v = $&level_z0_a0_b1"
let current_na_z1_a1_b1 = -current_z1_a1_b1*1e9
echo "leakage.z1_a1_b1.current_na = $&current_na_z1_a1_b1"
echo "leakage.z1_a1_b1.z_v = $&level_z1_a1_b1"
let current_na_z1_a1_b0 = -current_z1_a1_b0*1e9
echo "leakage.z1_a1_b0.current_na = $&current_na_z1_a1_b0"
echo "leakage.z1_a1_b0.z_v = $&level_z1_a1_b0"
let current_na_z1_a0_b1 = -current_z1_a0_b1*1e9
echo "leakage.z1_a0_b1.current_na = $&current_na_z1_a0_b1"
echo "leakage.z1_a0_b1.z_v = $&level_z1_a0_b1"
.endc
