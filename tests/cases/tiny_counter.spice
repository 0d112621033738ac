
.subckt tiny_counter CLK RSTN Q_L1 Q_L0 QN_L1 QN_L0 VDDL VSS
X_0_ next_0 Q_L0 VDDL VSS sg13g2_inv_1
X_1_ Q_L0 CLK next_0 RSTN VDDL VSS sg13g2_dfrbpq_1
X_2_ Q_L1 open_1 CLK Q_L0 RSTN VDDL VSS sg13g2_dfrbp_1
X_3_ QN_L1 Q_L1 VDDL VSS sg13g2_inv_1
X_4_ QN_L0 VDDL VSS sg13g2_tiehi
.ends tiny_counter
