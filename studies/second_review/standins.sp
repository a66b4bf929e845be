* Transistor-level stand-ins for cells that are not built yet
* ub_c2_1 comes from its own schematic, which run.py converts for ngspice.

* ub_hsctl_1 without RESET_B: X = C(RIN, !Y), Y = C(X, !AOUT), LT = !(X + Y)
.subckt hsctl_standin rin aout ain rout lt vdd vss
xny y_b rout vdd vss sg13g2_inv_1
xna aout_b aout vdd vss sg13g2_inv_1
xcx rin y_b ain vdd vss ub_c2_1
xcy ain aout_b rout vdd vss ub_c2_1
xlt lt ain rout vdd vss sg13g2_nor2_1
.ends

* ub_mutex2_1: cross-coupled NAND2 and the four-transistor filter
* Each grant is an inverter of its own NAND output whose PMOS source is the other NAND output.
.subckt mutex_standin r1 r2 g1 g2 vdd vss
xna o1 r1 o2 vdd vss sg13g2_nand2_1
xnb o2 r2 o1 vdd vss sg13g2_nand2_1
xp1 g1 o1 o2 vdd sg13_lv_pmos w=1.12u l=0.13u
xn1 g1 o1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xp2 g2 o2 o1 vdd sg13_lv_pmos w=1.12u l=0.13u
xn2 g2 o2 vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* ub_dor2_1 core from the domino stage's device table, with the paper's names
* M2 and M5 form the mirror path from N_DYN to VSS.
* The EN-gated device between M6 and Z and the precharge pull-down of Z are not drawn.
.subckt dor2_standin a b en z vdd vss
xm1 n_dyn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xma n_dyn a n_foot vss sg13_lv_nmos w=0.5u l=0.13u
xmb n_dyn b n_foot vss sg13_lv_nmos w=0.5u l=0.13u
xm4 n_foot en vss vss sg13_lv_nmos w=0.5u l=0.13u
xm2 n_dyn n_foot n_mirror vss sg13_lv_nmos w=1.0u l=0.13u
xm5 n_mirror en vss vss sg13_lv_nmos w=0.5u l=0.13u
xm6 z n_dyn n_foot vss sg13_lv_nmos w=0.5u l=0.13u
xm7 z n_dyn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xkd n_dyn z vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xkzn z_b z vss vss sg13_lv_nmos w=0.15u l=0.5u
xkzp z_b z vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xkfn z z_b vss vss sg13_lv_nmos w=0.15u l=0.5u
xkfp z z_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
.ends
