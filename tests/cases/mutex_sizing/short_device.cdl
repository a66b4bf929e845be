* ub_mutex2_1 with a device line cut short
.SUBCKT ub_mutex2_1 R1 R2 G1 G2 VDD VSS
MN1 N1 R1 VSS
.ENDS
