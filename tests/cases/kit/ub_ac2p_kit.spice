* Kit-cell asymmetric C-element loop, the baseline for ub_ac2p_1
* Z = A (P + Z) from sg13g2_o21ai_1 and sg13g2_inv_1, with Z fed back to A2.
* It only instantiates kit cells. The deck that uses it brings in their netlists.
.subckt ub_ac2p_kit A P Z VDD VSS
xloop z_n P Z A VDD VSS sg13g2_o21ai_1
xout Z z_n VDD VSS sg13g2_inv_1
.ends ub_ac2p_kit
