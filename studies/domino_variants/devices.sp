* Off currents of single devices at VDS = VDD and VGS = 0, for a hand sum of each stage's leakage
* supply, dyn (the keeperless stage's N_DYN at the reading) and models from run.py's wrapper
* One device of each size that is off in the wait state, each drain on its own source. NMOS sources
* and bulks sit on VSS, PMOS ones on VDD. n064_dyn sees dyn where n064 sees VDD.

vdd vdd 0 {supply}
vss vss 0 0
vdyn dyn 0 {dyn}

vd_n064 d_n064 0 {supply}
vd_n030_l100 d_n030_l100 0 {supply}
vd_p106 d_p106 0 0
vd_p064 d_p064 0 0
vd_n064_dyn d_n064_dyn 0 {dyn}

xn064 d_n064 vss vss vss sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
xn030_l100 d_n030_l100 vss vss vss sg13_lv_nmos m=1 w=0.3u l=1u ng=1
xp106 d_p106 vdd vdd vdd sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
xp064 d_p064 vdd vdd vdd sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
xn064_dyn d_n064_dyn vss vss vss sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1

.control
op
let n064_na = -i(vd_n064)*1e9
let n030_l100_na = -i(vd_n030_l100)*1e9
let p106_na = i(vd_p106)*1e9
let p064_na = i(vd_p064)*1e9
let n064_dyn_na = -i(vd_n064_dyn)*1e9
echo "device.n064_na = $&n064_na"
echo "device.n030_l100_na = $&n030_l100_na"
echo "device.p106_na = $&p106_na"
echo "device.p064_na = $&p064_na"
echo "device.n064_dyn_na = $&n064_dyn_na"
.endc
