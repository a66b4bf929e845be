* Domino stages under a triangular glitch of 300 ps base on A while they wait to evaluate
* supply, each stage's height (height_STAGE), step and models from run.py's wrapper
* EN rises at 1 ns from a precharged start, and the glitch runs from 3 ns to 3.3 ns. The run ends
* 5 ns after the glitch, the window in which Z must stay within 10 percent of VDD of VSS.

.csparam stop = 8.3n
.csparam step_size = {step}

vdd vdd 0 {supply}
vss vss 0 0
vlow low 0 0
ven en 0 pwl(0 0 1n 0 {1n+edge} {supply})

va_ub_dor2_1 a_ub_dor2_1 0 pwl(0 0 3n 0 3.15n {height_ub_dor2_1} 3.3n 0)
va_dom_footless_bare a_dom_footless_bare 0 pwl(0 0 3n 0 3.15n {height_dom_footless_bare} 3.3n 0)
va_dom_footless_keeper a_dom_footless_keeper 0 pwl(0 0 3n 0 3.15n {height_dom_footless_keeper} 3.3n 0)
va_dom_footed_keeper a_dom_footed_keeper 0 pwl(0 0 3n 0 3.15n {height_dom_footed_keeper} 3.3n 0)

x_ub_dor2_1 a_ub_dor2_1 low en z_ub_dor2_1 vdd vss ub_dor2_1
x_dom_footless_bare a_dom_footless_bare low en z_dom_footless_bare vdd vss dom_footless_bare
x_dom_footless_keeper a_dom_footless_keeper low en z_dom_footless_keeper vdd vss dom_footless_keeper
x_dom_footed_keeper a_dom_footed_keeper low en z_dom_footed_keeper vdd vss dom_footed_keeper

cz_ub_dor2_1 z_ub_dor2_1 0 1f
cz_dom_footless_bare z_dom_footless_bare 0 1f
cz_dom_footless_keeper z_dom_footless_keeper 0 1f
cz_dom_footed_keeper z_dom_footed_keeper 0 1f

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&step_size
wrdata glitch.txt v(a_ub_dor2_1) v(z_ub_dor2_1) v(a_dom_footless_bare) v(z_dom_footless_bare)
+ v(a_dom_footless_keeper) v(z_dom_footless_keeper) v(a_dom_footed_keeper) v(z_dom_footed_keeper)
+ v(x_ub_dor2_1.n_foot) v(x_dom_footed_keeper.n_foot)
.endc
