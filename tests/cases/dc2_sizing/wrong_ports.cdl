* ub_dc2_1 with its inputs swapped in the port list
.SUBCKT ub_dc2_1 B A Z VDD VSS
MA N_DYN A N_SET VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
