* ub_dc2_1 without its keeper, so the keeper-deleted edit has nothing to delete
.SUBCKT ub_dc2_1 A B Z VDD VSS
M1A N_PRE A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
M1B N_DYN B N_PRE VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MA N_DYN A N_SET VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MB N_SET B N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M4A N_FOOT VDD VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M2 N_DYN N_FOOT N_MIRROR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M5 N_MIRROR B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M6A Z N_DYN N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
.ENDS
