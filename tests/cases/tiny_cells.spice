* Pin orders of the cells used by tiny_counter.v, as in the kit's library
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
