* ub_mutex2_1 whose G1 filter PMOS takes its source straight from O2
.SUBCKT ub_mutex2_1 R1 R2 G1 G2 VDD VSS
MP9 F1 O1 O2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP10 F2 O2 F2_SOURCE VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
.ENDS
