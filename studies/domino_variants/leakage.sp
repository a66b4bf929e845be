* Domino stages in the evaluation wait state: EN = 1, A = B = 0, N_DYN high, Z = 0
* supply, window and models from run.py's wrapper
* Every stage starts precharged with EN low and sits on its own VDD source. EN rises at 1 ns, and
* each stage then waits with nothing on A or B. ub_dor2_1 runs as its copy with sense sources.

.csparam window = {window}
.csparam step_size = {maxstep}

* Trapezoidal steps ring from point to point once the step is microseconds long, and gear does not.
.options method=gear

vss vss 0 0
vlow low 0 0
ven en 0 pwl(0 0 1n 0 {1n+edge} {supply})

vdd_ub_dor2_1 vdd_ub_dor2_1 0 {supply}
vdd_dom_footless_bare vdd_dom_footless_bare 0 {supply}
vdd_dom_footless_keeper vdd_dom_footless_keeper 0 {supply}
vdd_dom_footed_keeper vdd_dom_footed_keeper 0 {supply}

x_ub_dor2_1 low low en z_ub_dor2_1 vdd_ub_dor2_1 vss ub_dor2_1_sensed
x_dom_footless_bare low low en z_dom_footless_bare vdd_dom_footless_bare vss dom_footless_bare
x_dom_footless_keeper low low en z_dom_footless_keeper vdd_dom_footless_keeper vss dom_footless_keeper
x_dom_footed_keeper low low en z_dom_footed_keeper vdd_dom_footed_keeper vss dom_footed_keeper

cz_ub_dor2_1 z_ub_dor2_1 0 1f
cz_dom_footless_bare z_dom_footless_bare 0 1f
cz_dom_footless_keeper z_dom_footless_keeper 0 1f
cz_dom_footed_keeper z_dom_footed_keeper 0 1f

.control
set wr_singlescale
set wr_vecnames
tran 10p $&window 0 $&step_size
wrdata leakage.txt v(en)
+ i(vdd_ub_dor2_1) i(v.x_ub_dor2_1.veval) i(v.x_ub_dor2_1.vmirror) i(v.x_ub_dor2_1.vkeeper)
+ v(z_ub_dor2_1) v(x_ub_dor2_1.n_dyn)
+ i(vdd_dom_footless_bare) i(v.x_dom_footless_bare.veval) v(z_dom_footless_bare) v(x_dom_footless_bare.n_dyn)
+ i(vdd_dom_footless_keeper) i(v.x_dom_footless_keeper.veval) v(z_dom_footless_keeper) v(x_dom_footless_keeper.n_dyn)
+ i(vdd_dom_footed_keeper) i(v.x_dom_footed_keeper.veval) v(z_dom_footed_keeper) v(x_dom_footed_keeper.n_dyn)
+ v(x_ub_dor2_1.n_foot) v(x_dom_footed_keeper.n_foot)
.endc
