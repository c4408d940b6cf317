v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_slice   eight stack elements, e0 to e7 from the left} -400 -380 0 0 0.4 0.4 {}
C {hustl_mux3.sym} 0 0 0 0 {name=xm0}
C {lab_pin.sym} -80 -100 0 0 {name=l1 sig_type=std_logic lab=MF}
C {lab_pin.sym} -80 -80 0 0 {name=l2 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -80 -60 0 0 {name=l3 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -80 -40 0 0 {name=l4 sig_type=std_logic lab=S0_0}
C {lab_pin.sym} -80 -20 0 0 {name=l5 sig_type=std_logic lab=S0_1}
C {lab_pin.sym} -80 0 0 0 {name=l6 sig_type=std_logic lab=S0_2}
C {lab_pin.sym} -80 20 0 0 {name=l7 sig_type=std_logic lab=SB0_0}
C {lab_pin.sym} -80 40 0 0 {name=l8 sig_type=std_logic lab=SB0_1}
C {lab_pin.sym} -80 60 0 0 {name=l9 sig_type=std_logic lab=SB0_2}
C {lab_pin.sym} 80 -100 0 1 {name=l10 sig_type=std_logic lab=m0}
C {lab_pin.sym} -80 80 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 100 0 0 {name=l12 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 300 0 0 0 {name=xt0}
C {lab_pin.sym} 220 -50 0 0 {name=l13 sig_type=std_logic lab=m0}
C {lab_pin.sym} 220 -30 0 0 {name=l14 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 220 -10 0 0 {name=l15 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 10 0 0 {name=l16 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 380 -50 0 1 {name=l17 sig_type=std_logic lab=d0}
C {lab_pin.sym} 220 30 0 0 {name=l18 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 50 0 0 {name=l19 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 600 0 0 0 {name=xl0}
C {lab_pin.sym} 520 -40 0 0 {name=l20 sig_type=std_logic lab=d0}
C {lab_pin.sym} 520 -20 0 0 {name=l21 sig_type=std_logic lab=GATE_N0}
C {lab_pin.sym} 680 -40 0 1 {name=l22 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 520 20 0 0 {name=l23 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 520 40 0 0 {name=l24 sig_type=std_logic lab=VGND}
C {hustl_mux3.sym} 900 0 0 0 {name=xm1}
C {lab_pin.sym} 820 -100 0 0 {name=l25 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 820 -80 0 0 {name=l26 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 820 -60 0 0 {name=l27 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 820 -40 0 0 {name=l28 sig_type=std_logic lab=S1_0}
C {lab_pin.sym} 820 -20 0 0 {name=l29 sig_type=std_logic lab=S1_1}
C {lab_pin.sym} 820 0 0 0 {name=l30 sig_type=std_logic lab=S1_2}
C {lab_pin.sym} 820 20 0 0 {name=l31 sig_type=std_logic lab=SB1_0}
C {lab_pin.sym} 820 40 0 0 {name=l32 sig_type=std_logic lab=SB1_1}
C {lab_pin.sym} 820 60 0 0 {name=l33 sig_type=std_logic lab=SB1_2}
C {lab_pin.sym} 980 -100 0 1 {name=l34 sig_type=std_logic lab=m1}
C {lab_pin.sym} 820 80 0 0 {name=l35 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 100 0 0 {name=l36 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 1200 0 0 0 {name=xt1}
C {lab_pin.sym} 1120 -50 0 0 {name=l37 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1120 -30 0 0 {name=l38 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 1120 -10 0 0 {name=l39 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1120 10 0 0 {name=l40 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1280 -50 0 1 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 30 0 0 {name=l42 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1120 50 0 0 {name=l43 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 1500 0 0 0 {name=xl1}
C {lab_pin.sym} 1420 -40 0 0 {name=l44 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 -20 0 0 {name=l45 sig_type=std_logic lab=GATE_N1}
C {lab_pin.sym} 1580 -40 0 1 {name=l46 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1420 20 0 0 {name=l47 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1420 40 0 0 {name=l48 sig_type=std_logic lab=VGND}
C {hustl_mux3.sym} 1800 0 0 0 {name=xm2}
C {lab_pin.sym} 1720 -100 0 0 {name=l49 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1720 -80 0 0 {name=l50 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1720 -60 0 0 {name=l51 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1720 -40 0 0 {name=l52 sig_type=std_logic lab=S2_0}
C {lab_pin.sym} 1720 -20 0 0 {name=l53 sig_type=std_logic lab=S2_1}
C {lab_pin.sym} 1720 0 0 0 {name=l54 sig_type=std_logic lab=S2_2}
C {lab_pin.sym} 1720 20 0 0 {name=l55 sig_type=std_logic lab=SB2_0}
C {lab_pin.sym} 1720 40 0 0 {name=l56 sig_type=std_logic lab=SB2_1}
C {lab_pin.sym} 1720 60 0 0 {name=l57 sig_type=std_logic lab=SB2_2}
C {lab_pin.sym} 1880 -100 0 1 {name=l58 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1720 80 0 0 {name=l59 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1720 100 0 0 {name=l60 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 2100 0 0 0 {name=xt2}
C {lab_pin.sym} 2020 -50 0 0 {name=l61 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2020 -30 0 0 {name=l62 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 2020 -10 0 0 {name=l63 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2020 10 0 0 {name=l64 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2180 -50 0 1 {name=l65 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2020 30 0 0 {name=l66 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2020 50 0 0 {name=l67 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 2400 0 0 0 {name=xl2}
C {lab_pin.sym} 2320 -40 0 0 {name=l68 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2320 -20 0 0 {name=l69 sig_type=std_logic lab=GATE_N2}
C {lab_pin.sym} 2480 -40 0 1 {name=l70 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 2320 20 0 0 {name=l71 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2320 40 0 0 {name=l72 sig_type=std_logic lab=VGND}
C {hustl_mux3.sym} 2700 0 0 0 {name=xm3}
C {lab_pin.sym} 2620 -100 0 0 {name=l73 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 2620 -80 0 0 {name=l74 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 2620 -60 0 0 {name=l75 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 2620 -40 0 0 {name=l76 sig_type=std_logic lab=S3_0}
C {lab_pin.sym} 2620 -20 0 0 {name=l77 sig_type=std_logic lab=S3_1}
C {lab_pin.sym} 2620 0 0 0 {name=l78 sig_type=std_logic lab=S3_2}
C {lab_pin.sym} 2620 20 0 0 {name=l79 sig_type=std_logic lab=SB3_0}
C {lab_pin.sym} 2620 40 0 0 {name=l80 sig_type=std_logic lab=SB3_1}
C {lab_pin.sym} 2620 60 0 0 {name=l81 sig_type=std_logic lab=SB3_2}
C {lab_pin.sym} 2780 -100 0 1 {name=l82 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2620 80 0 0 {name=l83 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2620 100 0 0 {name=l84 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 3000 0 0 0 {name=xt3}
C {lab_pin.sym} 2920 -50 0 0 {name=l85 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2920 -30 0 0 {name=l86 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 2920 -10 0 0 {name=l87 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2920 10 0 0 {name=l88 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 3080 -50 0 1 {name=l89 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2920 30 0 0 {name=l90 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2920 50 0 0 {name=l91 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 3300 0 0 0 {name=xl3}
C {lab_pin.sym} 3220 -40 0 0 {name=l92 sig_type=std_logic lab=d3}
C {lab_pin.sym} 3220 -20 0 0 {name=l93 sig_type=std_logic lab=GATE_N3}
C {lab_pin.sym} 3380 -40 0 1 {name=l94 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 3220 20 0 0 {name=l95 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3220 40 0 0 {name=l96 sig_type=std_logic lab=VGND}
C {hustl_mux5.sym} 3600 0 0 0 {name=xm4}
C {lab_pin.sym} 3520 -160 0 0 {name=l97 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 3520 -140 0 0 {name=l98 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 3520 -120 0 0 {name=l99 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 3520 -100 0 0 {name=l100 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 3520 -80 0 0 {name=l101 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 3520 -60 0 0 {name=l102 sig_type=std_logic lab=S4_0}
C {lab_pin.sym} 3520 -40 0 0 {name=l103 sig_type=std_logic lab=S4_1}
C {lab_pin.sym} 3520 -20 0 0 {name=l104 sig_type=std_logic lab=S4_2}
C {lab_pin.sym} 3520 0 0 0 {name=l105 sig_type=std_logic lab=S4_3}
C {lab_pin.sym} 3520 20 0 0 {name=l106 sig_type=std_logic lab=S4_4}
C {lab_pin.sym} 3520 40 0 0 {name=l107 sig_type=std_logic lab=SB4_0}
C {lab_pin.sym} 3520 60 0 0 {name=l108 sig_type=std_logic lab=SB4_1}
C {lab_pin.sym} 3520 80 0 0 {name=l109 sig_type=std_logic lab=SB4_2}
C {lab_pin.sym} 3520 100 0 0 {name=l110 sig_type=std_logic lab=SB4_3}
C {lab_pin.sym} 3520 120 0 0 {name=l111 sig_type=std_logic lab=SB4_4}
C {lab_pin.sym} 3680 -160 0 1 {name=l112 sig_type=std_logic lab=m4}
C {lab_pin.sym} 3520 140 0 0 {name=l113 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3520 160 0 0 {name=l114 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 3900 0 0 0 {name=xt4}
C {lab_pin.sym} 3820 -50 0 0 {name=l115 sig_type=std_logic lab=m4}
C {lab_pin.sym} 3820 -30 0 0 {name=l116 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 3820 -10 0 0 {name=l117 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3820 10 0 0 {name=l118 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 3980 -50 0 1 {name=l119 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3820 30 0 0 {name=l120 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3820 50 0 0 {name=l121 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 4200 0 0 0 {name=xl4}
C {lab_pin.sym} 4120 -40 0 0 {name=l122 sig_type=std_logic lab=d4}
C {lab_pin.sym} 4120 -20 0 0 {name=l123 sig_type=std_logic lab=GATE_N4}
C {lab_pin.sym} 4280 -40 0 1 {name=l124 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 4120 20 0 0 {name=l125 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4120 40 0 0 {name=l126 sig_type=std_logic lab=VGND}
C {hustl_mux4.sym} 4500 0 0 0 {name=xm5}
C {lab_pin.sym} 4420 -130 0 0 {name=l127 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 4420 -110 0 0 {name=l128 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 4420 -90 0 0 {name=l129 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 4420 -70 0 0 {name=l130 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 4420 -50 0 0 {name=l131 sig_type=std_logic lab=S5_0}
C {lab_pin.sym} 4420 -30 0 0 {name=l132 sig_type=std_logic lab=S5_1}
C {lab_pin.sym} 4420 -10 0 0 {name=l133 sig_type=std_logic lab=S5_2}
C {lab_pin.sym} 4420 10 0 0 {name=l134 sig_type=std_logic lab=S5_3}
C {lab_pin.sym} 4420 30 0 0 {name=l135 sig_type=std_logic lab=SB5_0}
C {lab_pin.sym} 4420 50 0 0 {name=l136 sig_type=std_logic lab=SB5_1}
C {lab_pin.sym} 4420 70 0 0 {name=l137 sig_type=std_logic lab=SB5_2}
C {lab_pin.sym} 4420 90 0 0 {name=l138 sig_type=std_logic lab=SB5_3}
C {lab_pin.sym} 4580 -130 0 1 {name=l139 sig_type=std_logic lab=m5}
C {lab_pin.sym} 4420 110 0 0 {name=l140 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4420 130 0 0 {name=l141 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 4800 0 0 0 {name=xt5}
C {lab_pin.sym} 4720 -50 0 0 {name=l142 sig_type=std_logic lab=m5}
C {lab_pin.sym} 4720 -30 0 0 {name=l143 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 4720 -10 0 0 {name=l144 sig_type=std_logic lab=T5}
C {lab_pin.sym} 4720 10 0 0 {name=l145 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 4880 -50 0 1 {name=l146 sig_type=std_logic lab=d5}
C {lab_pin.sym} 4720 30 0 0 {name=l147 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4720 50 0 0 {name=l148 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 5100 0 0 0 {name=xl5}
C {lab_pin.sym} 5020 -40 0 0 {name=l149 sig_type=std_logic lab=d5}
C {lab_pin.sym} 5020 -20 0 0 {name=l150 sig_type=std_logic lab=GATE_N5}
C {lab_pin.sym} 5180 -40 0 1 {name=l151 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 5020 20 0 0 {name=l152 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 5020 40 0 0 {name=l153 sig_type=std_logic lab=VGND}
C {hustl_mux4.sym} 5400 0 0 0 {name=xm6}
C {lab_pin.sym} 5320 -130 0 0 {name=l154 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 5320 -110 0 0 {name=l155 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 5320 -90 0 0 {name=l156 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 5320 -70 0 0 {name=l157 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 5320 -50 0 0 {name=l158 sig_type=std_logic lab=S6_0}
C {lab_pin.sym} 5320 -30 0 0 {name=l159 sig_type=std_logic lab=S6_1}
C {lab_pin.sym} 5320 -10 0 0 {name=l160 sig_type=std_logic lab=S6_2}
C {lab_pin.sym} 5320 10 0 0 {name=l161 sig_type=std_logic lab=S6_3}
C {lab_pin.sym} 5320 30 0 0 {name=l162 sig_type=std_logic lab=SB6_0}
C {lab_pin.sym} 5320 50 0 0 {name=l163 sig_type=std_logic lab=SB6_1}
C {lab_pin.sym} 5320 70 0 0 {name=l164 sig_type=std_logic lab=SB6_2}
C {lab_pin.sym} 5320 90 0 0 {name=l165 sig_type=std_logic lab=SB6_3}
C {lab_pin.sym} 5480 -130 0 1 {name=l166 sig_type=std_logic lab=m6}
C {lab_pin.sym} 5320 110 0 0 {name=l167 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 5320 130 0 0 {name=l168 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 5700 0 0 0 {name=xt6}
C {lab_pin.sym} 5620 -50 0 0 {name=l169 sig_type=std_logic lab=m6}
C {lab_pin.sym} 5620 -30 0 0 {name=l170 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 5620 -10 0 0 {name=l171 sig_type=std_logic lab=T6}
C {lab_pin.sym} 5620 10 0 0 {name=l172 sig_type=std_logic lab=TB6}
C {lab_pin.sym} 5780 -50 0 1 {name=l173 sig_type=std_logic lab=d6}
C {lab_pin.sym} 5620 30 0 0 {name=l174 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 5620 50 0 0 {name=l175 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 6000 0 0 0 {name=xl6}
C {lab_pin.sym} 5920 -40 0 0 {name=l176 sig_type=std_logic lab=d6}
C {lab_pin.sym} 5920 -20 0 0 {name=l177 sig_type=std_logic lab=GATE_N6}
C {lab_pin.sym} 6080 -40 0 1 {name=l178 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 5920 20 0 0 {name=l179 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 5920 40 0 0 {name=l180 sig_type=std_logic lab=VGND}
C {hustl_mux5.sym} 6300 0 0 0 {name=xm7}
C {lab_pin.sym} 6220 -160 0 0 {name=l181 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 6220 -140 0 0 {name=l182 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 6220 -120 0 0 {name=l183 sig_type=std_logic lab=Q6}
C {lab_pin.sym} 6220 -100 0 0 {name=l184 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 6220 -80 0 0 {name=l185 sig_type=std_logic lab=DN}
C {lab_pin.sym} 6220 -60 0 0 {name=l186 sig_type=std_logic lab=S7_0}
C {lab_pin.sym} 6220 -40 0 0 {name=l187 sig_type=std_logic lab=S7_1}
C {lab_pin.sym} 6220 -20 0 0 {name=l188 sig_type=std_logic lab=S7_2}
C {lab_pin.sym} 6220 0 0 0 {name=l189 sig_type=std_logic lab=S7_3}
C {lab_pin.sym} 6220 20 0 0 {name=l190 sig_type=std_logic lab=S7_4}
C {lab_pin.sym} 6220 40 0 0 {name=l191 sig_type=std_logic lab=SB7_0}
C {lab_pin.sym} 6220 60 0 0 {name=l192 sig_type=std_logic lab=SB7_1}
C {lab_pin.sym} 6220 80 0 0 {name=l193 sig_type=std_logic lab=SB7_2}
C {lab_pin.sym} 6220 100 0 0 {name=l194 sig_type=std_logic lab=SB7_3}
C {lab_pin.sym} 6220 120 0 0 {name=l195 sig_type=std_logic lab=SB7_4}
C {lab_pin.sym} 6380 -160 0 1 {name=l196 sig_type=std_logic lab=m7}
C {lab_pin.sym} 6220 140 0 0 {name=l197 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 6220 160 0 0 {name=l198 sig_type=std_logic lab=VGND}
C {hustl_tagmux.sym} 6600 0 0 0 {name=xt7}
C {lab_pin.sym} 6520 -50 0 0 {name=l199 sig_type=std_logic lab=m7}
C {lab_pin.sym} 6520 -30 0 0 {name=l200 sig_type=std_logic lab=CDB}
C {lab_pin.sym} 6520 -10 0 0 {name=l201 sig_type=std_logic lab=T7}
C {lab_pin.sym} 6520 10 0 0 {name=l202 sig_type=std_logic lab=TB7}
C {lab_pin.sym} 6680 -50 0 1 {name=l203 sig_type=std_logic lab=d7}
C {lab_pin.sym} 6520 30 0 0 {name=l204 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 6520 50 0 0 {name=l205 sig_type=std_logic lab=VGND}
C {hustl_latch.sym} 6900 0 0 0 {name=xl7}
C {lab_pin.sym} 6820 -40 0 0 {name=l206 sig_type=std_logic lab=d7}
C {lab_pin.sym} 6820 -20 0 0 {name=l207 sig_type=std_logic lab=GATE_N7}
C {lab_pin.sym} 6980 -40 0 1 {name=l208 sig_type=std_logic lab=Q7}
C {lab_pin.sym} 6820 20 0 0 {name=l209 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 6820 40 0 0 {name=l210 sig_type=std_logic lab=VGND}
C {ipin.sym} -400 300 0 0 {name=p1 lab=S0_0}
C {ipin.sym} -400 320 0 0 {name=p2 lab=S0_1}
C {ipin.sym} -400 340 0 0 {name=p3 lab=S0_2}
C {ipin.sym} -400 360 0 0 {name=p4 lab=SB0_0}
C {ipin.sym} -400 380 0 0 {name=p5 lab=SB0_1}
C {ipin.sym} -400 400 0 0 {name=p6 lab=SB0_2}
C {ipin.sym} -400 420 0 0 {name=p7 lab=S1_0}
C {ipin.sym} -400 440 0 0 {name=p8 lab=S1_1}
C {ipin.sym} -400 460 0 0 {name=p9 lab=S1_2}
C {ipin.sym} -400 480 0 0 {name=p10 lab=SB1_0}
C {ipin.sym} -400 500 0 0 {name=p11 lab=SB1_1}
C {ipin.sym} -400 520 0 0 {name=p12 lab=SB1_2}
C {ipin.sym} -400 540 0 0 {name=p13 lab=S2_0}
C {ipin.sym} -400 560 0 0 {name=p14 lab=S2_1}
C {ipin.sym} -400 580 0 0 {name=p15 lab=S2_2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=SB2_0}
C {ipin.sym} -400 620 0 0 {name=p17 lab=SB2_1}
C {ipin.sym} -400 640 0 0 {name=p18 lab=SB2_2}
C {ipin.sym} -400 660 0 0 {name=p19 lab=S3_0}
C {ipin.sym} -400 680 0 0 {name=p20 lab=S3_1}
C {ipin.sym} -400 700 0 0 {name=p21 lab=S3_2}
C {ipin.sym} -400 720 0 0 {name=p22 lab=SB3_0}
C {ipin.sym} -400 740 0 0 {name=p23 lab=SB3_1}
C {ipin.sym} -400 760 0 0 {name=p24 lab=SB3_2}
C {ipin.sym} -400 780 0 0 {name=p25 lab=S4_0}
C {ipin.sym} -400 800 0 0 {name=p26 lab=S4_1}
C {ipin.sym} -400 820 0 0 {name=p27 lab=S4_2}
C {ipin.sym} -400 840 0 0 {name=p28 lab=S4_3}
C {ipin.sym} -400 860 0 0 {name=p29 lab=S4_4}
C {ipin.sym} -400 880 0 0 {name=p30 lab=SB4_0}
C {ipin.sym} -400 900 0 0 {name=p31 lab=SB4_1}
C {ipin.sym} -400 920 0 0 {name=p32 lab=SB4_2}
C {ipin.sym} -400 940 0 0 {name=p33 lab=SB4_3}
C {ipin.sym} -400 960 0 0 {name=p34 lab=SB4_4}
C {ipin.sym} -400 980 0 0 {name=p35 lab=S5_0}
C {ipin.sym} -400 1000 0 0 {name=p36 lab=S5_1}
C {ipin.sym} -400 1020 0 0 {name=p37 lab=S5_2}
C {ipin.sym} -400 1040 0 0 {name=p38 lab=S5_3}
C {ipin.sym} -400 1060 0 0 {name=p39 lab=SB5_0}
C {ipin.sym} -400 1080 0 0 {name=p40 lab=SB5_1}
C {ipin.sym} -400 1100 0 0 {name=p41 lab=SB5_2}
C {ipin.sym} -400 1120 0 0 {name=p42 lab=SB5_3}
C {ipin.sym} -400 1140 0 0 {name=p43 lab=S6_0}
C {ipin.sym} -400 1160 0 0 {name=p44 lab=S6_1}
C {ipin.sym} -400 1180 0 0 {name=p45 lab=S6_2}
C {ipin.sym} -400 1200 0 0 {name=p46 lab=S6_3}
C {ipin.sym} -400 1220 0 0 {name=p47 lab=SB6_0}
C {ipin.sym} -400 1240 0 0 {name=p48 lab=SB6_1}
C {ipin.sym} -400 1260 0 0 {name=p49 lab=SB6_2}
C {ipin.sym} -400 1280 0 0 {name=p50 lab=SB6_3}
C {ipin.sym} -400 1300 0 0 {name=p51 lab=S7_0}
C {ipin.sym} -400 1320 0 0 {name=p52 lab=S7_1}
C {ipin.sym} -400 1340 0 0 {name=p53 lab=S7_2}
C {ipin.sym} -400 1360 0 0 {name=p54 lab=S7_3}
C {ipin.sym} -400 1380 0 0 {name=p55 lab=S7_4}
C {ipin.sym} -400 1400 0 0 {name=p56 lab=SB7_0}
C {ipin.sym} -400 1420 0 0 {name=p57 lab=SB7_1}
C {ipin.sym} -400 1440 0 0 {name=p58 lab=SB7_2}
C {ipin.sym} -400 1460 0 0 {name=p59 lab=SB7_3}
C {ipin.sym} -400 1480 0 0 {name=p60 lab=SB7_4}
C {ipin.sym} -400 1500 0 0 {name=p61 lab=T0}
C {ipin.sym} -400 1520 0 0 {name=p62 lab=T1}
C {ipin.sym} -400 1540 0 0 {name=p63 lab=T2}
C {ipin.sym} -400 1560 0 0 {name=p64 lab=T3}
C {ipin.sym} -400 1580 0 0 {name=p65 lab=T4}
C {ipin.sym} -400 1600 0 0 {name=p66 lab=T5}
C {ipin.sym} -400 1620 0 0 {name=p67 lab=T6}
C {ipin.sym} -400 1640 0 0 {name=p68 lab=T7}
C {ipin.sym} -400 1660 0 0 {name=p69 lab=TB0}
C {ipin.sym} -400 1680 0 0 {name=p70 lab=TB1}
C {ipin.sym} -400 1700 0 0 {name=p71 lab=TB2}
C {ipin.sym} -400 1720 0 0 {name=p72 lab=TB3}
C {ipin.sym} -400 1740 0 0 {name=p73 lab=TB4}
C {ipin.sym} -400 1760 0 0 {name=p74 lab=TB5}
C {ipin.sym} -400 1780 0 0 {name=p75 lab=TB6}
C {ipin.sym} -400 1800 0 0 {name=p76 lab=TB7}
C {ipin.sym} -400 1820 0 0 {name=p77 lab=GATE_N0}
C {ipin.sym} -400 1840 0 0 {name=p78 lab=GATE_N1}
C {ipin.sym} -400 1860 0 0 {name=p79 lab=GATE_N2}
C {ipin.sym} -400 1880 0 0 {name=p80 lab=GATE_N3}
C {ipin.sym} -400 1900 0 0 {name=p81 lab=GATE_N4}
C {ipin.sym} -400 1920 0 0 {name=p82 lab=GATE_N5}
C {ipin.sym} -400 1940 0 0 {name=p83 lab=GATE_N6}
C {ipin.sym} -400 1960 0 0 {name=p84 lab=GATE_N7}
C {ipin.sym} -400 1980 0 0 {name=p85 lab=CDB}
C {ipin.sym} -400 2000 0 0 {name=p86 lab=DN}
C {ipin.sym} -400 2020 0 0 {name=p87 lab=MF}
C {opin.sym} -400 2040 0 0 {name=p88 lab=Q0}
C {opin.sym} -400 2060 0 0 {name=p89 lab=Q6}
C {opin.sym} -400 2080 0 0 {name=p90 lab=Q7}
C {iopin.sym} -400 2100 0 0 {name=p91 lab=VPWR}
C {iopin.sym} -400 2120 0 0 {name=p92 lab=VGND}
T {hustl_slice   written by xschem/slice.tcl} -400 -340 0 0 0.3 0.3 {}
