* ub_mutex2_1: two-way mutex, G1 G2 never both high, first request wins
* Cross-coupled NAND2 latch, metastability filter, grants buffered and interlocked at the pins.
.SUBCKT ub_mutex2_1 R1 R2 G1 G2 VDD VSS
*.PININFO R1:I R2:I G1:O G2:O VDD:B VSS:B
* latch: O1 = !(R1 O2), O2 = !(R2 O1)
MN1 N1 R1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 O1 O2 N1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 N2 R2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN4 O2 O1 N2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 O1 R1 VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP2 O1 O2 VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MP3 O2 R2 VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP4 O2 O1 VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* interlock stacks, O2 to F1_SOURCE and O1 to F2_SOURCE
MP5 LOCK1 G2 O2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP6 F1_SOURCE G2 LOCK1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP7 LOCK2 G1 O1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP8 F2_SOURCE G1 LOCK2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* metastability filter
MP9 F1 O1 F1_SOURCE VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN5 F1 O1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP10 F2 O2 F2_SOURCE VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 F2 O2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* interlock pull-downs
MN7 F1 G2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8 F2 G1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* grant buffers
MN9 G1_N F1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP11 G1_N F1 VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MN10 G2_N F2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP12 G2_N F2 VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
* output stages, three NMOS fingers each
MN11 G1 G1_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN12 G1 G1_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN13 G1 G1_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP13 G1 G1_N VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
MN14 G2 G2_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN15 G2 G2_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN16 G2 G2_N VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP14 G2 G2_N VDD VDD sg13_lv_pmos m=1 w=1.06u l=0.13u ng=1
.ENDS
