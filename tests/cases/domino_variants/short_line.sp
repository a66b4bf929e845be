* deliberate test input: M7 lost its source, bulk and model
.SUBCKT dom_footless_bare A B EN Z VDD VSS
* ub_dor2_1's M1
M1 N_DYN EN VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* ub_dor2_1's MA, source on VSS through VEVAL
MA N_DYN A N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* ub_dor2_1's MB, source on VSS through VEVAL
MB N_DYN B N_EVAL VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
VEVAL N_EVAL VSS 0
* ub_dor2_1's M7
M7 Z N_DYN
* ub_dor2_1's M6, source on VSS
M6 Z N_DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS
