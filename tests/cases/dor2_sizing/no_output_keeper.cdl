* ub_dor2_1 without MKZ, the device that the output keeper's edits name
.SUBCKT ub_dor2_1 A B EN Z VDD VSS
M7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MZBP Z_B Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MZBN Z_B Z VSS VSS sg13_lv_nmos m=1 w=0.3u l=1u ng=1
.ENDS
