* Kit-cell C-element loop, the baseline for ub_c2_1
* Z = A B + Z (A + B) from sg13g2_and2_1, sg13g2_or2_1, sg13g2_a21oi_1 and sg13g2_inv_1.
* It only instantiates kit cells. The deck that uses it brings in their netlists.
.subckt ub_c2_kit A B Z VDD VSS
xboth both A B VDD VSS sg13g2_and2_1
xeither either A B VDD VSS sg13g2_or2_1
xloop z_n either Z both VDD VSS sg13g2_a21oi_1
xout Z z_n VDD VSS sg13g2_inv_1
.ends ub_c2_kit
