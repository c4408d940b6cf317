v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_slice_x3   three slices on shared control columns, bit 0 on the left} -400 -380 0 0 0.4 0.4 {}
C {hustl_slice.sym} 0 0 0 0 {name=xb0}
C {lab_pin.sym} -80 -880 0 0 {name=l1 sig_type=std_logic lab=S0_0}
C {lab_pin.sym} -80 -860 0 0 {name=l2 sig_type=std_logic lab=S0_1}
C {lab_pin.sym} -80 -840 0 0 {name=l3 sig_type=std_logic lab=S0_2}
C {lab_pin.sym} -80 -820 0 0 {name=l4 sig_type=std_logic lab=SB0_0}
C {lab_pin.sym} -80 -800 0 0 {name=l5 sig_type=std_logic lab=SB0_1}
C {lab_pin.sym} -80 -780 0 0 {name=l6 sig_type=std_logic lab=SB0_2}
C {lab_pin.sym} -80 -760 0 0 {name=l7 sig_type=std_logic lab=S1_0}
C {lab_pin.sym} -80 -740 0 0 {name=l8 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} -80 -720 0 0 {name=l9 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} -80 -700 0 0 {name=l10 sig_type=std_logic lab=SB1_0}
C {lab_pin.sym} -80 -680 0 0 {name=l11 sig_type=std_logic lab=SB1_1}
C {lab_pin.sym} -80 -660 0 0 {name=l12 sig_type=std_logic lab=SB1_2}
C {lab_pin.sym} -80 -640 0 0 {name=l13 sig_type=std_logic lab=S2_0}
C {lab_pin.sym} -80 -620 0 0 {name=l14 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} -80 -600 0 0 {name=l15 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} -80 -580 0 0 {name=l16 sig_type=std_logic lab=SB2_0}
C {lab_pin.sym} -80 -560 0 0 {name=l17 sig_type=std_logic lab=SB2_1}
C {lab_pin.sym} -80 -540 0 0 {name=l18 sig_type=std_logic lab=SB2_2}
C {lab_pin.sym} -80 -520 0 0 {name=l19 sig_type=std_logic lab=S3_0}
C {lab_pin.sym} -80 -500 0 0 {name=l20 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} -80 -480 0 0 {name=l21 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} -80 -460 0 0 {name=l22 sig_type=std_logic lab=SB3_0}
C {lab_pin.sym} -80 -440 0 0 {name=l23 sig_type=std_logic lab=SB3_1}
C {lab_pin.sym} -80 -420 0 0 {name=l24 sig_type=std_logic lab=SB3_2}
C {lab_pin.sym} -80 -400 0 0 {name=l25 sig_type=std_logic lab=S4_0}
C {lab_pin.sym} -80 -380 0 0 {name=l26 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} -80 -360 0 0 {name=l27 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} -80 -340 0 0 {name=l28 sig_type=std_logic lab=S4_3}
C {lab_pin.sym} -80 -320 0 0 {name=l29 sig_type=std_logic lab=S4_4}
C {lab_pin.sym} -80 -300 0 0 {name=l30 sig_type=std_logic lab=SB4_0}
C {lab_pin.sym} -80 -280 0 0 {name=l31 sig_type=std_logic lab=SB4_1}
C {lab_pin.sym} -80 -260 0 0 {name=l32 sig_type=std_logic lab=SB4_2}
C {lab_pin.sym} -80 -240 0 0 {name=l33 sig_type=std_logic lab=SB4_3}
C {lab_pin.sym} -80 -220 0 0 {name=l34 sig_type=std_logic lab=SB4_4}
C {lab_pin.sym} -80 -200 0 0 {name=l35 sig_type=std_logic lab=S5_0}
C {lab_pin.sym} -80 -180 0 0 {name=l36 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} -80 -160 0 0 {name=l37 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} -80 -140 0 0 {name=l38 sig_type=std_logic lab=S5_3}
C {lab_pin.sym} -80 -120 0 0 {name=l39 sig_type=std_logic lab=SB5_0}
C {lab_pin.sym} -80 -100 0 0 {name=l40 sig_type=std_logic lab=SB5_1}
C {lab_pin.sym} -80 -80 0 0 {name=l41 sig_type=std_logic lab=SB5_2}
C {lab_pin.sym} -80 -60 0 0 {name=l42 sig_type=std_logic lab=SB5_3}
C {lab_pin.sym} -80 -40 0 0 {name=l43 sig_type=std_logic lab=S6_0}
C {lab_pin.sym} -80 -20 0 0 {name=l44 sig_type=std_logic lab=S6_1}
C {lab_pin.sym} -80 0 0 0 {name=l45 sig_type=std_logic lab=S6_2}
C {lab_pin.sym} -80 20 0 0 {name=l46 sig_type=std_logic lab=S6_3}
C {lab_pin.sym} -80 40 0 0 {name=l47 sig_type=std_logic lab=SB6_0}
C {lab_pin.sym} -80 60 0 0 {name=l48 sig_type=std_logic lab=SB6_1}
C {lab_pin.sym} -80 80 0 0 {name=l49 sig_type=std_logic lab=SB6_2}
C {lab_pin.sym} -80 100 0 0 {name=l50 sig_type=std_logic lab=SB6_3}
C {lab_pin.sym} -80 120 0 0 {name=l51 sig_type=std_logic lab=S7_0}
C {lab_pin.sym} -80 140 0 0 {name=l52 sig_type=std_logic lab=S7_1}
C {lab_pin.sym} -80 160 0 0 {name=l53 sig_type=std_logic lab=S7_2}
C {lab_pin.sym} -80 180 0 0 {name=l54 sig_type=std_logic lab=S7_3}
C {lab_pin.sym} -80 200 0 0 {name=l55 sig_type=std_logic lab=S7_4}
C {lab_pin.sym} -80 220 0 0 {name=l56 sig_type=std_logic lab=SB7_0}
C {lab_pin.sym} -80 240 0 0 {name=l57 sig_type=std_logic lab=SB7_1}
C {lab_pin.sym} -80 260 0 0 {name=l58 sig_type=std_logic lab=SB7_2}
C {lab_pin.sym} -80 280 0 0 {name=l59 sig_type=std_logic lab=SB7_3}
C {lab_pin.sym} -80 300 0 0 {name=l60 sig_type=std_logic lab=SB7_4}
C {lab_pin.sym} -80 320 0 0 {name=l61 sig_type=std_logic lab=T0}
C {lab_pin.sym} -80 340 0 0 {name=l62 sig_type=std_logic lab=T1}
C {lab_pin.sym} -80 360 0 0 {name=l63 sig_type=std_logic lab=T2}
C {lab_pin.sym} -80 380 0 0 {name=l64 sig_type=std_logic lab=T3}
C {lab_pin.sym} -80 400 0 0 {name=l65 sig_type=std_logic lab=T4}
C {lab_pin.sym} -80 420 0 0 {name=l66 sig_type=std_logic lab=T5}
C {lab_pin.sym} -80 440 0 0 {name=l67 sig_type=std_logic lab=T6}
C {lab_pin.sym} -80 460 0 0 {name=l68 sig_type=std_logic lab=T7}
C {lab_pin.sym} -80 480 0 0 {name=l69 sig_type=std_logic lab=TB0}
C {lab_pin.sym} -80 500 0 0 {name=l70 sig_type=std_logic lab=TB1}
C {lab_pin.sym} -80 520 0 0 {name=l71 sig_type=std_logic lab=TB2}
C {lab_pin.sym} -80 540 0 0 {name=l72 sig_type=std_logic lab=TB3}
C {lab_pin.sym} -80 560 0 0 {name=l73 sig_type=std_logic lab=TB4}
C {lab_pin.sym} -80 580 0 0 {name=l74 sig_type=std_logic lab=TB5}
C {lab_pin.sym} -80 600 0 0 {name=l75 sig_type=std_logic lab=TB6}
C {lab_pin.sym} -80 620 0 0 {name=l76 sig_type=std_logic lab=TB7}
C {lab_pin.sym} -80 640 0 0 {name=l77 sig_type=std_logic lab=GATE_N0}
C {lab_pin.sym} -80 660 0 0 {name=l78 sig_type=std_logic lab=GATE_N1}
C {lab_pin.sym} -80 680 0 0 {name=l79 sig_type=std_logic lab=GATE_N2}
C {lab_pin.sym} -80 700 0 0 {name=l80 sig_type=std_logic lab=GATE_N3}
C {lab_pin.sym} -80 720 0 0 {name=l81 sig_type=std_logic lab=GATE_N4}
C {lab_pin.sym} -80 740 0 0 {name=l82 sig_type=std_logic lab=GATE_N5}
C {lab_pin.sym} -80 760 0 0 {name=l83 sig_type=std_logic lab=GATE_N6}
C {lab_pin.sym} -80 780 0 0 {name=l84 sig_type=std_logic lab=GATE_N7}
C {lab_pin.sym} -80 800 0 0 {name=l85 sig_type=std_logic lab=B0_CDB}
C {lab_pin.sym} -80 820 0 0 {name=l86 sig_type=std_logic lab=B0_DN}
C {lab_pin.sym} -80 840 0 0 {name=l87 sig_type=std_logic lab=B0_MF}
C {lab_pin.sym} 80 -880 0 1 {name=l88 sig_type=std_logic lab=B0_Q0}
C {lab_pin.sym} 80 -860 0 1 {name=l89 sig_type=std_logic lab=B0_Q6}
C {lab_pin.sym} 80 -840 0 1 {name=l90 sig_type=std_logic lab=B0_Q7}
C {lab_pin.sym} -80 860 0 0 {name=l91 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 880 0 0 {name=l92 sig_type=std_logic lab=VGND}
C {hustl_slice.sym} 600 0 0 0 {name=xb1}
C {lab_pin.sym} 520 -880 0 0 {name=l93 sig_type=std_logic lab=S0_0}
C {lab_pin.sym} 520 -860 0 0 {name=l94 sig_type=std_logic lab=S0_1}
C {lab_pin.sym} 520 -840 0 0 {name=l95 sig_type=std_logic lab=S0_2}
C {lab_pin.sym} 520 -820 0 0 {name=l96 sig_type=std_logic lab=SB0_0}
C {lab_pin.sym} 520 -800 0 0 {name=l97 sig_type=std_logic lab=SB0_1}
C {lab_pin.sym} 520 -780 0 0 {name=l98 sig_type=std_logic lab=SB0_2}
C {lab_pin.sym} 520 -760 0 0 {name=l99 sig_type=std_logic lab=S1_0}
C {lab_pin.sym} 520 -740 0 0 {name=l100 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 520 -720 0 0 {name=l101 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 520 -700 0 0 {name=l102 sig_type=std_logic lab=SB1_0}
C {lab_pin.sym} 520 -680 0 0 {name=l103 sig_type=std_logic lab=SB1_1}
C {lab_pin.sym} 520 -660 0 0 {name=l104 sig_type=std_logic lab=SB1_2}
C {lab_pin.sym} 520 -640 0 0 {name=l105 sig_type=std_logic lab=S2_0}
C {lab_pin.sym} 520 -620 0 0 {name=l106 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 520 -600 0 0 {name=l107 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 520 -580 0 0 {name=l108 sig_type=std_logic lab=SB2_0}
C {lab_pin.sym} 520 -560 0 0 {name=l109 sig_type=std_logic lab=SB2_1}
C {lab_pin.sym} 520 -540 0 0 {name=l110 sig_type=std_logic lab=SB2_2}
C {lab_pin.sym} 520 -520 0 0 {name=l111 sig_type=std_logic lab=S3_0}
C {lab_pin.sym} 520 -500 0 0 {name=l112 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 520 -480 0 0 {name=l113 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 520 -460 0 0 {name=l114 sig_type=std_logic lab=SB3_0}
C {lab_pin.sym} 520 -440 0 0 {name=l115 sig_type=std_logic lab=SB3_1}
C {lab_pin.sym} 520 -420 0 0 {name=l116 sig_type=std_logic lab=SB3_2}
C {lab_pin.sym} 520 -400 0 0 {name=l117 sig_type=std_logic lab=S4_0}
C {lab_pin.sym} 520 -380 0 0 {name=l118 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 520 -360 0 0 {name=l119 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 520 -340 0 0 {name=l120 sig_type=std_logic lab=S4_3}
C {lab_pin.sym} 520 -320 0 0 {name=l121 sig_type=std_logic lab=S4_4}
C {lab_pin.sym} 520 -300 0 0 {name=l122 sig_type=std_logic lab=SB4_0}
C {lab_pin.sym} 520 -280 0 0 {name=l123 sig_type=std_logic lab=SB4_1}
C {lab_pin.sym} 520 -260 0 0 {name=l124 sig_type=std_logic lab=SB4_2}
C {lab_pin.sym} 520 -240 0 0 {name=l125 sig_type=std_logic lab=SB4_3}
C {lab_pin.sym} 520 -220 0 0 {name=l126 sig_type=std_logic lab=SB4_4}
C {lab_pin.sym} 520 -200 0 0 {name=l127 sig_type=std_logic lab=S5_0}
C {lab_pin.sym} 520 -180 0 0 {name=l128 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 520 -160 0 0 {name=l129 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 520 -140 0 0 {name=l130 sig_type=std_logic lab=S5_3}
C {lab_pin.sym} 520 -120 0 0 {name=l131 sig_type=std_logic lab=SB5_0}
C {lab_pin.sym} 520 -100 0 0 {name=l132 sig_type=std_logic lab=SB5_1}
C {lab_pin.sym} 520 -80 0 0 {name=l133 sig_type=std_logic lab=SB5_2}
C {lab_pin.sym} 520 -60 0 0 {name=l134 sig_type=std_logic lab=SB5_3}
C {lab_pin.sym} 520 -40 0 0 {name=l135 sig_type=std_logic lab=S6_0}
C {lab_pin.sym} 520 -20 0 0 {name=l136 sig_type=std_logic lab=S6_1}
C {lab_pin.sym} 520 0 0 0 {name=l137 sig_type=std_logic lab=S6_2}
C {lab_pin.sym} 520 20 0 0 {name=l138 sig_type=std_logic lab=S6_3}
C {lab_pin.sym} 520 40 0 0 {name=l139 sig_type=std_logic lab=SB6_0}
C {lab_pin.sym} 520 60 0 0 {name=l140 sig_type=std_logic lab=SB6_1}
C {lab_pin.sym} 520 80 0 0 {name=l141 sig_type=std_logic lab=SB6_2}
C {lab_pin.sym} 520 100 0 0 {name=l142 sig_type=std_logic lab=SB6_3}
C {lab_pin.sym} 520 120 0 0 {name=l143 sig_type=std_logic lab=S7_0}
C {lab_pin.sym} 520 140 0 0 {name=l144 sig_type=std_logic lab=S7_1}
C {lab_pin.sym} 520 160 0 0 {name=l145 sig_type=std_logic lab=S7_2}
C {lab_pin.sym} 520 180 0 0 {name=l146 sig_type=std_logic lab=S7_3}
C {lab_pin.sym} 520 200 0 0 {name=l147 sig_type=std_logic lab=S7_4}
C {lab_pin.sym} 520 220 0 0 {name=l148 sig_type=std_logic lab=SB7_0}
C {lab_pin.sym} 520 240 0 0 {name=l149 sig_type=std_logic lab=SB7_1}
C {lab_pin.sym} 520 260 0 0 {name=l150 sig_type=std_logic lab=SB7_2}
C {lab_pin.sym} 520 280 0 0 {name=l151 sig_type=std_logic lab=SB7_3}
C {lab_pin.sym} 520 300 0 0 {name=l152 sig_type=std_logic lab=SB7_4}
C {lab_pin.sym} 520 320 0 0 {name=l153 sig_type=std_logic lab=T0}
C {lab_pin.sym} 520 340 0 0 {name=l154 sig_type=std_logic lab=T1}
C {lab_pin.sym} 520 360 0 0 {name=l155 sig_type=std_logic lab=T2}
C {lab_pin.sym} 520 380 0 0 {name=l156 sig_type=std_logic lab=T3}
C {lab_pin.sym} 520 400 0 0 {name=l157 sig_type=std_logic lab=T4}
C {lab_pin.sym} 520 420 0 0 {name=l158 sig_type=std_logic lab=T5}
C {lab_pin.sym} 520 440 0 0 {name=l159 sig_type=std_logic lab=T6}
C {lab_pin.sym} 520 460 0 0 {name=l160 sig_type=std_logic lab=T7}
C {lab_pin.sym} 520 480 0 0 {name=l161 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 520 500 0 0 {name=l162 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 520 520 0 0 {name=l163 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 520 540 0 0 {name=l164 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 520 560 0 0 {name=l165 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 520 580 0 0 {name=l166 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 520 600 0 0 {name=l167 sig_type=std_logic lab=TB6}
C {lab_pin.sym} 520 620 0 0 {name=l168 sig_type=std_logic lab=TB7}
C {lab_pin.sym} 520 640 0 0 {name=l169 sig_type=std_logic lab=GATE_N0}
C {lab_pin.sym} 520 660 0 0 {name=l170 sig_type=std_logic lab=GATE_N1}
C {lab_pin.sym} 520 680 0 0 {name=l171 sig_type=std_logic lab=GATE_N2}
C {lab_pin.sym} 520 700 0 0 {name=l172 sig_type=std_logic lab=GATE_N3}
C {lab_pin.sym} 520 720 0 0 {name=l173 sig_type=std_logic lab=GATE_N4}
C {lab_pin.sym} 520 740 0 0 {name=l174 sig_type=std_logic lab=GATE_N5}
C {lab_pin.sym} 520 760 0 0 {name=l175 sig_type=std_logic lab=GATE_N6}
C {lab_pin.sym} 520 780 0 0 {name=l176 sig_type=std_logic lab=GATE_N7}
C {lab_pin.sym} 520 800 0 0 {name=l177 sig_type=std_logic lab=B1_CDB}
C {lab_pin.sym} 520 820 0 0 {name=l178 sig_type=std_logic lab=B1_DN}
C {lab_pin.sym} 520 840 0 0 {name=l179 sig_type=std_logic lab=B1_MF}
C {lab_pin.sym} 680 -880 0 1 {name=l180 sig_type=std_logic lab=B1_Q0}
C {lab_pin.sym} 680 -860 0 1 {name=l181 sig_type=std_logic lab=B1_Q6}
C {lab_pin.sym} 680 -840 0 1 {name=l182 sig_type=std_logic lab=B1_Q7}
C {lab_pin.sym} 520 860 0 0 {name=l183 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 520 880 0 0 {name=l184 sig_type=std_logic lab=VGND}
C {hustl_slice.sym} 1200 0 0 0 {name=xb2}
C {lab_pin.sym} 1120 -880 0 0 {name=l185 sig_type=std_logic lab=S0_0}
C {lab_pin.sym} 1120 -860 0 0 {name=l186 sig_type=std_logic lab=S0_1}
C {lab_pin.sym} 1120 -840 0 0 {name=l187 sig_type=std_logic lab=S0_2}
C {lab_pin.sym} 1120 -820 0 0 {name=l188 sig_type=std_logic lab=SB0_0}
C {lab_pin.sym} 1120 -800 0 0 {name=l189 sig_type=std_logic lab=SB0_1}
C {lab_pin.sym} 1120 -780 0 0 {name=l190 sig_type=std_logic lab=SB0_2}
C {lab_pin.sym} 1120 -760 0 0 {name=l191 sig_type=std_logic lab=S1_0}
C {lab_pin.sym} 1120 -740 0 0 {name=l192 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 1120 -720 0 0 {name=l193 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 1120 -700 0 0 {name=l194 sig_type=std_logic lab=SB1_0}
C {lab_pin.sym} 1120 -680 0 0 {name=l195 sig_type=std_logic lab=SB1_1}
C {lab_pin.sym} 1120 -660 0 0 {name=l196 sig_type=std_logic lab=SB1_2}
C {lab_pin.sym} 1120 -640 0 0 {name=l197 sig_type=std_logic lab=S2_0}
C {lab_pin.sym} 1120 -620 0 0 {name=l198 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 1120 -600 0 0 {name=l199 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 1120 -580 0 0 {name=l200 sig_type=std_logic lab=SB2_0}
C {lab_pin.sym} 1120 -560 0 0 {name=l201 sig_type=std_logic lab=SB2_1}
C {lab_pin.sym} 1120 -540 0 0 {name=l202 sig_type=std_logic lab=SB2_2}
C {lab_pin.sym} 1120 -520 0 0 {name=l203 sig_type=std_logic lab=S3_0}
C {lab_pin.sym} 1120 -500 0 0 {name=l204 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 1120 -480 0 0 {name=l205 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 1120 -460 0 0 {name=l206 sig_type=std_logic lab=SB3_0}
C {lab_pin.sym} 1120 -440 0 0 {name=l207 sig_type=std_logic lab=SB3_1}
C {lab_pin.sym} 1120 -420 0 0 {name=l208 sig_type=std_logic lab=SB3_2}
C {lab_pin.sym} 1120 -400 0 0 {name=l209 sig_type=std_logic lab=S4_0}
C {lab_pin.sym} 1120 -380 0 0 {name=l210 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 1120 -360 0 0 {name=l211 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 1120 -340 0 0 {name=l212 sig_type=std_logic lab=S4_3}
C {lab_pin.sym} 1120 -320 0 0 {name=l213 sig_type=std_logic lab=S4_4}
C {lab_pin.sym} 1120 -300 0 0 {name=l214 sig_type=std_logic lab=SB4_0}
C {lab_pin.sym} 1120 -280 0 0 {name=l215 sig_type=std_logic lab=SB4_1}
C {lab_pin.sym} 1120 -260 0 0 {name=l216 sig_type=std_logic lab=SB4_2}
C {lab_pin.sym} 1120 -240 0 0 {name=l217 sig_type=std_logic lab=SB4_3}
C {lab_pin.sym} 1120 -220 0 0 {name=l218 sig_type=std_logic lab=SB4_4}
C {lab_pin.sym} 1120 -200 0 0 {name=l219 sig_type=std_logic lab=S5_0}
C {lab_pin.sym} 1120 -180 0 0 {name=l220 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 1120 -160 0 0 {name=l221 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 1120 -140 0 0 {name=l222 sig_type=std_logic lab=S5_3}
C {lab_pin.sym} 1120 -120 0 0 {name=l223 sig_type=std_logic lab=SB5_0}
C {lab_pin.sym} 1120 -100 0 0 {name=l224 sig_type=std_logic lab=SB5_1}
C {lab_pin.sym} 1120 -80 0 0 {name=l225 sig_type=std_logic lab=SB5_2}
C {lab_pin.sym} 1120 -60 0 0 {name=l226 sig_type=std_logic lab=SB5_3}
C {lab_pin.sym} 1120 -40 0 0 {name=l227 sig_type=std_logic lab=S6_0}
C {lab_pin.sym} 1120 -20 0 0 {name=l228 sig_type=std_logic lab=S6_1}
C {lab_pin.sym} 1120 0 0 0 {name=l229 sig_type=std_logic lab=S6_2}
C {lab_pin.sym} 1120 20 0 0 {name=l230 sig_type=std_logic lab=S6_3}
C {lab_pin.sym} 1120 40 0 0 {name=l231 sig_type=std_logic lab=SB6_0}
C {lab_pin.sym} 1120 60 0 0 {name=l232 sig_type=std_logic lab=SB6_1}
C {lab_pin.sym} 1120 80 0 0 {name=l233 sig_type=std_logic lab=SB6_2}
C {lab_pin.sym} 1120 100 0 0 {name=l234 sig_type=std_logic lab=SB6_3}
C {lab_pin.sym} 1120 120 0 0 {name=l235 sig_type=std_logic lab=S7_0}
C {lab_pin.sym} 1120 140 0 0 {name=l236 sig_type=std_logic lab=S7_1}
C {lab_pin.sym} 1120 160 0 0 {name=l237 sig_type=std_logic lab=S7_2}
C {lab_pin.sym} 1120 180 0 0 {name=l238 sig_type=std_logic lab=S7_3}
C {lab_pin.sym} 1120 200 0 0 {name=l239 sig_type=std_logic lab=S7_4}
C {lab_pin.sym} 1120 220 0 0 {name=l240 sig_type=std_logic lab=SB7_0}
C {lab_pin.sym} 1120 240 0 0 {name=l241 sig_type=std_logic lab=SB7_1}
C {lab_pin.sym} 1120 260 0 0 {name=l242 sig_type=std_logic lab=SB7_2}
C {lab_pin.sym} 1120 280 0 0 {name=l243 sig_type=std_logic lab=SB7_3}
C {lab_pin.sym} 1120 300 0 0 {name=l244 sig_type=std_logic lab=SB7_4}
C {lab_pin.sym} 1120 320 0 0 {name=l245 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1120 340 0 0 {name=l246 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1120 360 0 0 {name=l247 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1120 380 0 0 {name=l248 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1120 400 0 0 {name=l249 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1120 420 0 0 {name=l250 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1120 440 0 0 {name=l251 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1120 460 0 0 {name=l252 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1120 480 0 0 {name=l253 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1120 500 0 0 {name=l254 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1120 520 0 0 {name=l255 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1120 540 0 0 {name=l256 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1120 560 0 0 {name=l257 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1120 580 0 0 {name=l258 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 1120 600 0 0 {name=l259 sig_type=std_logic lab=TB6}
C {lab_pin.sym} 1120 620 0 0 {name=l260 sig_type=std_logic lab=TB7}
C {lab_pin.sym} 1120 640 0 0 {name=l261 sig_type=std_logic lab=GATE_N0}
C {lab_pin.sym} 1120 660 0 0 {name=l262 sig_type=std_logic lab=GATE_N1}
C {lab_pin.sym} 1120 680 0 0 {name=l263 sig_type=std_logic lab=GATE_N2}
C {lab_pin.sym} 1120 700 0 0 {name=l264 sig_type=std_logic lab=GATE_N3}
C {lab_pin.sym} 1120 720 0 0 {name=l265 sig_type=std_logic lab=GATE_N4}
C {lab_pin.sym} 1120 740 0 0 {name=l266 sig_type=std_logic lab=GATE_N5}
C {lab_pin.sym} 1120 760 0 0 {name=l267 sig_type=std_logic lab=GATE_N6}
C {lab_pin.sym} 1120 780 0 0 {name=l268 sig_type=std_logic lab=GATE_N7}
C {lab_pin.sym} 1120 800 0 0 {name=l269 sig_type=std_logic lab=B2_CDB}
C {lab_pin.sym} 1120 820 0 0 {name=l270 sig_type=std_logic lab=B2_DN}
C {lab_pin.sym} 1120 840 0 0 {name=l271 sig_type=std_logic lab=B2_MF}
C {lab_pin.sym} 1280 -880 0 1 {name=l272 sig_type=std_logic lab=B2_Q0}
C {lab_pin.sym} 1280 -860 0 1 {name=l273 sig_type=std_logic lab=B2_Q6}
C {lab_pin.sym} 1280 -840 0 1 {name=l274 sig_type=std_logic lab=B2_Q7}
C {lab_pin.sym} 1120 860 0 0 {name=l275 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1120 880 0 0 {name=l276 sig_type=std_logic lab=VGND}
C {ipin.sym} -600 -1040 0 0 {name=p1 lab=S0_0}
C {ipin.sym} -600 -1020 0 0 {name=p2 lab=S0_1}
C {ipin.sym} -600 -1000 0 0 {name=p3 lab=S0_2}
C {ipin.sym} -600 -980 0 0 {name=p4 lab=SB0_0}
C {ipin.sym} -600 -960 0 0 {name=p5 lab=SB0_1}
C {ipin.sym} -600 -940 0 0 {name=p6 lab=SB0_2}
C {ipin.sym} -600 -920 0 0 {name=p7 lab=S1_0}
C {ipin.sym} -600 -900 0 0 {name=p8 lab=S1_1}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=S1_2}
C {ipin.sym} -600 -860 0 0 {name=p10 lab=SB1_0}
C {ipin.sym} -600 -840 0 0 {name=p11 lab=SB1_1}
C {ipin.sym} -600 -820 0 0 {name=p12 lab=SB1_2}
C {ipin.sym} -600 -800 0 0 {name=p13 lab=S2_0}
C {ipin.sym} -600 -780 0 0 {name=p14 lab=S2_1}
C {ipin.sym} -600 -760 0 0 {name=p15 lab=S2_2}
C {ipin.sym} -600 -740 0 0 {name=p16 lab=SB2_0}
C {ipin.sym} -600 -720 0 0 {name=p17 lab=SB2_1}
C {ipin.sym} -600 -700 0 0 {name=p18 lab=SB2_2}
C {ipin.sym} -600 -680 0 0 {name=p19 lab=S3_0}
C {ipin.sym} -600 -660 0 0 {name=p20 lab=S3_1}
C {ipin.sym} -600 -640 0 0 {name=p21 lab=S3_2}
C {ipin.sym} -600 -620 0 0 {name=p22 lab=SB3_0}
C {ipin.sym} -600 -600 0 0 {name=p23 lab=SB3_1}
C {ipin.sym} -600 -580 0 0 {name=p24 lab=SB3_2}
C {ipin.sym} -600 -560 0 0 {name=p25 lab=S4_0}
C {ipin.sym} -600 -540 0 0 {name=p26 lab=S4_1}
C {ipin.sym} -600 -520 0 0 {name=p27 lab=S4_2}
C {ipin.sym} -600 -500 0 0 {name=p28 lab=S4_3}
C {ipin.sym} -600 -480 0 0 {name=p29 lab=S4_4}
C {ipin.sym} -600 -460 0 0 {name=p30 lab=SB4_0}
C {ipin.sym} -600 -440 0 0 {name=p31 lab=SB4_1}
C {ipin.sym} -600 -420 0 0 {name=p32 lab=SB4_2}
C {ipin.sym} -600 -400 0 0 {name=p33 lab=SB4_3}
C {ipin.sym} -600 -380 0 0 {name=p34 lab=SB4_4}
C {ipin.sym} -600 -360 0 0 {name=p35 lab=S5_0}
C {ipin.sym} -600 -340 0 0 {name=p36 lab=S5_1}
C {ipin.sym} -600 -320 0 0 {name=p37 lab=S5_2}
C {ipin.sym} -600 -300 0 0 {name=p38 lab=S5_3}
C {ipin.sym} -600 -280 0 0 {name=p39 lab=SB5_0}
C {ipin.sym} -600 -260 0 0 {name=p40 lab=SB5_1}
C {ipin.sym} -600 -240 0 0 {name=p41 lab=SB5_2}
C {ipin.sym} -600 -220 0 0 {name=p42 lab=SB5_3}
C {ipin.sym} -600 -200 0 0 {name=p43 lab=S6_0}
C {ipin.sym} -600 -180 0 0 {name=p44 lab=S6_1}
C {ipin.sym} -600 -160 0 0 {name=p45 lab=S6_2}
C {ipin.sym} -600 -140 0 0 {name=p46 lab=S6_3}
C {ipin.sym} -600 -120 0 0 {name=p47 lab=SB6_0}
C {ipin.sym} -600 -100 0 0 {name=p48 lab=SB6_1}
C {ipin.sym} -600 -80 0 0 {name=p49 lab=SB6_2}
C {ipin.sym} -600 -60 0 0 {name=p50 lab=SB6_3}
C {ipin.sym} -600 -40 0 0 {name=p51 lab=S7_0}
C {ipin.sym} -600 -20 0 0 {name=p52 lab=S7_1}
C {ipin.sym} -600 0 0 0 {name=p53 lab=S7_2}
C {ipin.sym} -600 20 0 0 {name=p54 lab=S7_3}
C {ipin.sym} -600 40 0 0 {name=p55 lab=S7_4}
C {ipin.sym} -600 60 0 0 {name=p56 lab=SB7_0}
C {ipin.sym} -600 80 0 0 {name=p57 lab=SB7_1}
C {ipin.sym} -600 100 0 0 {name=p58 lab=SB7_2}
C {ipin.sym} -600 120 0 0 {name=p59 lab=SB7_3}
C {ipin.sym} -600 140 0 0 {name=p60 lab=SB7_4}
C {ipin.sym} -600 160 0 0 {name=p61 lab=T0}
C {ipin.sym} -600 180 0 0 {name=p62 lab=T1}
C {ipin.sym} -600 200 0 0 {name=p63 lab=T2}
C {ipin.sym} -600 220 0 0 {name=p64 lab=T3}
C {ipin.sym} -600 240 0 0 {name=p65 lab=T4}
C {ipin.sym} -600 260 0 0 {name=p66 lab=T5}
C {ipin.sym} -600 280 0 0 {name=p67 lab=T6}
C {ipin.sym} -600 300 0 0 {name=p68 lab=T7}
C {ipin.sym} -600 320 0 0 {name=p69 lab=TB0}
C {ipin.sym} -600 340 0 0 {name=p70 lab=TB1}
C {ipin.sym} -600 360 0 0 {name=p71 lab=TB2}
C {ipin.sym} -600 380 0 0 {name=p72 lab=TB3}
C {ipin.sym} -600 400 0 0 {name=p73 lab=TB4}
C {ipin.sym} -600 420 0 0 {name=p74 lab=TB5}
C {ipin.sym} -600 440 0 0 {name=p75 lab=TB6}
C {ipin.sym} -600 460 0 0 {name=p76 lab=TB7}
C {ipin.sym} -600 480 0 0 {name=p77 lab=GATE_N0}
C {ipin.sym} -600 500 0 0 {name=p78 lab=GATE_N1}
C {ipin.sym} -600 520 0 0 {name=p79 lab=GATE_N2}
C {ipin.sym} -600 540 0 0 {name=p80 lab=GATE_N3}
C {ipin.sym} -600 560 0 0 {name=p81 lab=GATE_N4}
C {ipin.sym} -600 580 0 0 {name=p82 lab=GATE_N5}
C {ipin.sym} -600 600 0 0 {name=p83 lab=GATE_N6}
C {ipin.sym} -600 620 0 0 {name=p84 lab=GATE_N7}
C {ipin.sym} -600 640 0 0 {name=p85 lab=B0_CDB}
C {ipin.sym} -600 660 0 0 {name=p86 lab=B0_DN}
C {ipin.sym} -600 680 0 0 {name=p87 lab=B0_MF}
C {opin.sym} -600 700 0 0 {name=p88 lab=B0_Q0}
C {opin.sym} -600 720 0 0 {name=p89 lab=B0_Q6}
C {opin.sym} -600 740 0 0 {name=p90 lab=B0_Q7}
C {ipin.sym} -600 760 0 0 {name=p91 lab=B1_CDB}
C {ipin.sym} -600 780 0 0 {name=p92 lab=B1_DN}
C {ipin.sym} -600 800 0 0 {name=p93 lab=B1_MF}
C {opin.sym} -600 820 0 0 {name=p94 lab=B1_Q0}
C {opin.sym} -600 840 0 0 {name=p95 lab=B1_Q6}
C {opin.sym} -600 860 0 0 {name=p96 lab=B1_Q7}
C {ipin.sym} -600 880 0 0 {name=p97 lab=B2_CDB}
C {ipin.sym} -600 900 0 0 {name=p98 lab=B2_DN}
C {ipin.sym} -600 920 0 0 {name=p99 lab=B2_MF}
C {opin.sym} -600 940 0 0 {name=p100 lab=B2_Q0}
C {opin.sym} -600 960 0 0 {name=p101 lab=B2_Q6}
C {opin.sym} -600 980 0 0 {name=p102 lab=B2_Q7}
C {iopin.sym} -600 1000 0 0 {name=p103 lab=VPWR}
C {iopin.sym} -600 1020 0 0 {name=p104 lab=VGND}
T {hustl_slice_x3   written by xschem/slice.tcl} -400 -340 0 0 0.3 0.3 {}
