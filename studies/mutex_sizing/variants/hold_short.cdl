* ub_mutex2_1 sizing variant: timer capacitors 1.0 um long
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
* interlock stacks, O2 to F1_SOURCE and O1 to F2_SOURCE, held off by the other grant's hold node
MP5 LOCK1 HOLD2 O2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP6 F1_SOURCE HOLD2 LOCK1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP7 LOCK2 HOLD1 O1 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP8 F2_SOURCE HOLD1 LOCK2 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* metastability filter
MP9 F1 O1 F1_SOURCE VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN5 F1 O1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP10 F2 O2 F2_SOURCE VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN6 F2 O2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* interlock pull-downs
MN7 F1 HOLD2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN8 F2 HOLD1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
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
* hold timers: a replica of each output stage's pull-down discharges a gate capacitor on
* TIMER, and two inverters give HOLD a clean edge
MP15 TIMER1 G1_N VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN17 TIMER1 G1_N VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.5u ng=1
MN18 VSS TIMER1 VSS VSS sg13_lv_nmos m=1 w=0.64u l=1.0u ng=1
MP16 VDD TIMER1 VDD VDD sg13_lv_pmos m=1 w=1.06u l=1.0u ng=1
MN19 HOLD1_N TIMER1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP17 HOLD1_N TIMER1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN20 HOLD1 HOLD1_N VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP18 HOLD1 HOLD1_N VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP19 TIMER2 G2_N VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN21 TIMER2 G2_N VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.5u ng=1
MN22 VSS TIMER2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=1.0u ng=1
MP20 VDD TIMER2 VDD VDD sg13_lv_pmos m=1 w=1.06u l=1.0u ng=1
MN23 HOLD2_N TIMER2 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP21 HOLD2_N TIMER2 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN24 HOLD2 HOLD2_N VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP22 HOLD2 HOLD2_N VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
.ENDS
