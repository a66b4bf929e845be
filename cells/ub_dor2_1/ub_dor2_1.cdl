* ub_dor2_1: precharged OR2 for PCHB pipelines, Z' = EN (Z + A + B) + !EN Z (A + B)
* EN clocks the domino stage. In precharge Z holds a valid 1 and clears once A and B are both low.
.SUBCKT ub_dor2_1 A B EN Z VDD VSS
*.PININFO A:I B:I EN:I Z:O VDD:B VSS:B
* precharge M1
M1 N_DYN EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* pull-down network, A parallel B
MA N_DYN A N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MB N_DYN B N_FOOT VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* stacking foot
M4 N_FOOT EN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* mirror path: M2 widened to two fingers, M5 under it
M2A N_DYN N_FOOT N_MIRROR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M2B N_DYN N_FOOT N_MIRROR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
M5 N_MIRROR EN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* semi-dynamic buffer, M6 onto N_FOOT through the EN gate MEN
M6 N_BUF N_DYN N_FOOT VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MEN Z EN N_BUF VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
M7 Z N_DYN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* keeper of N_DYN, a weak inverter from Z
* MKN's source is N_FOOT, which M4 leaves floating in precharge, so MKN never fights M1.
MKP N_DYN Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MKN N_DYN Z N_FOOT VSS sg13_lv_nmos m=1 w=0.3u l=1u ng=1
* output keeper: a weak inverter from Z into Z_B, and MKZ back onto Z
MZBP Z_B Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MZBN Z_B Z VSS VSS sg13_lv_nmos m=1 w=0.3u l=1u ng=1
MKZ Z Z_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* clear: the stack lifts Z_B when EN, A and B are all low, and Z falls through MCZ and MCD
MCE N_STACK_EN EN VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MCA N_STACK_A A N_STACK_EN VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MCB Z_B B N_STACK_A VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MCZA Z Z_B N_CLEAR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MCZB Z Z_B N_CLEAR VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MCDA N_CLEAR N_DYN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MCDB N_CLEAR N_DYN VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
