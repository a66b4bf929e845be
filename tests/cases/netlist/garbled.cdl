.SUBCKT broken A Z VDD VSS
MN1 Z A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u
this line is not a device
.ENDS
