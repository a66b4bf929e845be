* ub_mutex2_1 with its grant ports swapped
.SUBCKT ub_mutex2_1 R1 R2 G2 G1 VDD VSS
MN1 N1 R1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
