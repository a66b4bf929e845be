* ub_dor2_1 with EN and A swapped in the port list
.SUBCKT ub_dor2_1 EN B A Z VDD VSS
MA N_DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
