* ub_ac2p_1: asymmetric C-element, Z = A (P + Z); P acts only on Z's rising edge
* Pull-down of Z_N is A (P + Z), pull-up is !A + !P !Z, then an output inverter.
.SUBCKT ub_ac2p_1 A P Z VDD VSS
*.PININFO A:I P:I Z:O VDD:B VSS:B
* pull-down of Z_N: A in series with P parallel to Z
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 Z_N P N1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 Z_N Z N1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* pull-up of Z_N: A in parallel with P and Z in series
MP1 Z_N A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP2 Z_N P P1 VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP3 P1 Z VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* output inverter
MN4 Z Z_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP4 Z Z_N VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
.ENDS
