* ub_dc2_1 with two devices gated by N_FOOT, so no mirror edit can tell which one is M2
.SUBCKT ub_dc2_1 A B Z VDD VSS
M4A N_FOOT VDD VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M2 N_DYN N_FOOT N_MIRROR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M3 N_DYN N_FOOT N_MIRROR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M5 N_MIRROR B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MKP N_DYN Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MKN N_DYN Z VSS VSS sg13_lv_nmos m=1 w=0.3u l=1u ng=1
.ENDS
