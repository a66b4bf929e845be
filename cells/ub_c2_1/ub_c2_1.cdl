* ub_c2_1: two-input Muller C-element, Z = A B + Z (A + B)
* Complementary majority gate on Z_N with Z fed back, then an output inverter.
.SUBCKT ub_c2_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* pull-down of Z_N: A B in parallel with Z (A + B)
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 Z_N B N1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 N2 A VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 N2 B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 Z_N Z N2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* pull-up of Z_N, the mirror
MP1 P1 A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP2 Z_N B P1 VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP3 P2 A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP4 P2 B VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP5 Z_N Z P2 VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* output inverter
MN6 Z Z_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP6 Z Z_N VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
.ENDS
