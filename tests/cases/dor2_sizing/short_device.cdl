* ub_dor2_1 with a device line cut short
.SUBCKT ub_dor2_1 A B EN Z VDD VSS
MA N_DYN A N_FOOT
.ENDS
