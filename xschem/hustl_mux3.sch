v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_mux3   gang of 3 tri-state inverters on node gang} -200 -340 0 0 0.4 0.4 {}
C {hustl_mux3_tinv.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=D0}
C {lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=S0}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=VGND}
C {hustl_mux3_tinv.sym} 0 160 0 0 {name=x1}
C {lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=S1}
C {lab_pin.sym} -80 160 0 0 {name=l9 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 80 160 0 1 {name=l10 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 180 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 200 0 0 {name=l12 sig_type=std_logic lab=VGND}
C {hustl_mux3_tinv.sym} 0 320 0 0 {name=x2}
C {lab_pin.sym} -80 280 0 0 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} -80 300 0 0 {name=l14 sig_type=std_logic lab=S2}
C {lab_pin.sym} -80 320 0 0 {name=l15 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 80 320 0 1 {name=l16 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 340 0 0 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 360 0 0 {name=l18 sig_type=std_logic lab=VGND}
C {hustl_mux3_ginv.sym} 300 0 0 0 {name=xo}
C {lab_pin.sym} 220 -20 0 0 {name=l19 sig_type=std_logic lab=gang}
C {lab_pin.sym} 380 -20 0 1 {name=l20 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 20 0 0 {name=l22 sig_type=std_logic lab=VGND}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=D0}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=D1}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=D2}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=S0}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=S1}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=S2}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=SB0}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=SB1}
C {ipin.sym} -300 -100 0 0 {name=p9 lab=SB2}
C {opin.sym} 500 -260 0 0 {name=p10 lab=Y}
C {iopin.sym} 500 -240 0 0 {name=p11 lab=VPWR}
C {iopin.sym} 500 -220 0 0 {name=p12 lab=VGND}
T {hustl_mux3   written by xschem/gang.tcl} -200 -300 0 0 0.3 0.3 {}
