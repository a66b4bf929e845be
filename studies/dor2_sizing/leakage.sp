* ub_dor2_1 leakage: the retention deck's five states with the inputs held from the start, Z, N_DYN and Z_B set by .ic
* supply and models from run.py's wrapper
* A second simulation of the retention deck's end currents, without its input sequences.

.csparam window = 1m

* Trapezoidal steps ring from point to point once the step is microseconds long, and gear does not.
.options method=gear

vss vss 0 0
vhigh high 0 {supply}
vlow low 0 0

vdd_en0_a0_b0_z0 vdd_en0_a0_b0_z0 0 {supply}
vdd_en0_a1_b0_z1 vdd_en0_a1_b0_z1 0 {supply}
vdd_en0_a1_b0_z0 vdd_en0_a1_b0_z0 0 {supply}
vdd_en1_a0_b0_z0 vdd_en1_a0_b0_z0 0 {supply}
vdd_en1_a0_b0_z1 vdd_en1_a0_b0_z1 0 {supply}

x_en0_a0_b0_z0 low low low z_en0_a0_b0_z0 vdd_en0_a0_b0_z0 vss ub_dor2_1
x_en0_a1_b0_z1 high low low z_en0_a1_b0_z1 vdd_en0_a1_b0_z1 vss ub_dor2_1
x_en0_a1_b0_z0 high low low z_en0_a1_b0_z0 vdd_en0_a1_b0_z0 vss ub_dor2_1
x_en1_a0_b0_z0 low low high z_en1_a0_b0_z0 vdd_en1_a0_b0_z0 vss ub_dor2_1
x_en1_a0_b0_z1 low low high z_en1_a0_b0_z1 vdd_en1_a0_b0_z1 vss ub_dor2_1

.ic v(z_en0_a0_b0_z0)=0 v(x_en0_a0_b0_z0.n_dyn)={supply} v(x_en0_a0_b0_z0.z_b)={supply}
.ic v(z_en0_a1_b0_z1)={supply} v(x_en0_a1_b0_z1.n_dyn)={supply} v(x_en0_a1_b0_z1.z_b)=0
.ic v(z_en0_a1_b0_z0)=0 v(x_en0_a1_b0_z0.n_dyn)={supply} v(x_en0_a1_b0_z0.z_b)={supply}
.ic v(z_en1_a0_b0_z0)=0 v(x_en1_a0_b0_z0.n_dyn)={supply} v(x_en1_a0_b0_z0.z_b)={supply}
.ic v(z_en1_a0_b0_z1)={supply} v(x_en1_a0_b0_z1.n_dyn)=0 v(x_en1_a0_b0_z1.z_b)=0

.control
* internal nodes settle within tens of microseconds
tran 1n $&window 0 10u
meas tran current_en0_a0_b0_z0 find i(vdd_en0_a0_b0_z0) at=$&window
meas tran level_en0_a0_b0_z0 find v(z_en0_a0_b0_z0) at=$&window
meas tran current_en0_a1_b0_z1 find i(vdd_en0_a1_b0_z1) at=$&window
meas tran level_en0_a1_b0_z1 find v(z_en0_a1_b0_z1) at=$&window
meas tran current_en0_a1_b0_z0 find i(vdd_en0_a1_b0_z0) at=$&window
meas tran level_en0_a1_b0_z0 find v(z_en0_a1_b0_z0) at=$&window
meas tran current_en1_a0_b0_z0 find i(vdd_en1_a0_b0_z0) at=$&window
meas tran level_en1_a0_b0_z0 find v(z_en1_a0_b0_z0) at=$&window
meas tran current_en1_a0_b0_z1 find i(vdd_en1_a0_b0_z1) at=$&window
meas tran level_en1_a0_b0_z1 find v(z_en1_a0_b0_z1) at=$&window
let current_na_en0_a0_b0_z0 = -current_en0_a0_b0_z0*1e9
echo "leakage.en0_a0_b0_z0.current_na = $&current_na_en0_a0_b0_z0"
echo "leakage.en0_a0_b0_z0.z_v = $&level_en0_a0_b0_z0"
let current_na_en0_a1_b0_z1 = -current_en0_a1_b0_z1*1e9
echo "leakage.en0_a1_b0_z1.current_na = $&current_na_en0_a1_b0_z1"
echo "leakage.en0_a1_b0_z1.z_v = $&level_en0_a1_b0_z1"
let current_na_en0_a1_b0_z0 = -current_en0_a1_b0_z0*1e9
echo "leakage.en0_a1_b0_z0.current_na = $&current_na_en0_a1_b0_z0"
echo "leakage.en0_a1_b0_z0.z_v = $&level_en0_a1_b0_z0"
let current_na_en1_a0_b0_z0 = -current_en1_a0_b0_z0*1e9
echo "leakage.en1_a0_b0_z0.current_na = $&current_na_en1_a0_b0_z0"
echo "leakage.en1_a0_b0_z0.z_v = $&level_en1_a0_b0_z0"
let current_na_en1_a0_b0_z1 = -current_en1_a0_b0_z1*1e9
echo "leakage.en1_a0_b0_z1.current_na = $&current_na_en1_a0_b0_z1"
echo "leakage.en1_a0_b0_z1.z_v = $&level_en1_a0_b0_z1"
.endc
