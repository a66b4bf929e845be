.SUBCKT nowidth A Z VDD VSS
MN1 Z A VSS VSS sg13_lv_nmos m=1 l=0.13u
.ENDS
