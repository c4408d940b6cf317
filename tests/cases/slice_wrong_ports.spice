* hustl_slice with GATE_N7 missing from its ports
.subckt hustl_slice S0_0 S0_1 S0_2 SB0_0 SB0_1 SB0_2 S1_0 S1_1 S1_2 SB1_0 SB1_1 SB1_2 S2_0 S2_1 S2_2 SB2_0 SB2_1 SB2_2 S3_0 S3_1 S3_2 SB3_0 SB3_1 SB3_2 S4_0 S4_1 S4_2 S4_3 S4_4 SB4_0 SB4_1 SB4_2 SB4_3 SB4_4 S5_0 S5_1 S5_2 S5_3 SB5_0 SB5_1 SB5_2 SB5_3 S6_0 S6_1 S6_2 S6_3 SB6_0 SB6_1 SB6_2 SB6_3 S7_0 S7_1 S7_2 S7_3 S7_4 SB7_0 SB7_1 SB7_2 SB7_3 SB7_4 T0 T1 T2 T3 T4 T5 T6 T7 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 GATE_N0 GATE_N1 GATE_N2 GATE_N3 GATE_N4 GATE_N5 GATE_N6 CDB DN MF Q0 Q6 Q7 VPWR VGND
.ends hustl_slice
