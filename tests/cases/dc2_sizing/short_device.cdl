* ub_dc2_1 with a device line cut short
.SUBCKT ub_dc2_1 A B Z VDD VSS
MA N_DYN A N_SET
.ENDS
