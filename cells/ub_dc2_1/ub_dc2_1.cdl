* ub_dc2_1: two-input Muller C-element on the noise-tolerant domino stage, Z = A B + Z (A + B)
* A and B act as the clock, the semi-dynamic buffer drives Z from N_DYN, and a weak inverter from Z keeps N_DYN.
.SUBCKT ub_dc2_1 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* precharge M1, the reset network: N_DYN high when A and B are both low
M1A N_PRE A VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
M1B N_DYN B N_PRE VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* pull-down network, the set stack: N_DYN low when A and B are both high
MA N_DYN A N_SET VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MB N_SET B N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* stacking foot, always on, two fingers
M4A N_FOOT VDD VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M4B N_FOOT VDD VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* mirror path: M2 on the N_DYN side, M5 under it
M2 N_DYN N_FOOT N_MIRROR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M5 N_MIRROR B VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* semi-dynamic output buffer, the NMOS in two fingers onto N_FOOT
M6A Z N_DYN N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M6B Z N_DYN N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* keeper of N_DYN, a weak inverter from Z
MKP N_DYN Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MKN N_DYN Z VSS VSS sg13_lv_nmos m=1 w=0.3u l=1u ng=1
.ENDS
