v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_mux5   gang of 5 tri-state inverters on node gang} -200 -340 0 0 0.4 0.4 {}
C {hustl_mux5_tinv.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=D0}
C {lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=S0}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=SB0}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=VGND}
C {hustl_mux5_tinv.sym} 0 160 0 0 {name=x1}
C {lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=S1}
C {lab_pin.sym} -80 160 0 0 {name=l9 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 80 160 0 1 {name=l10 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 180 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 200 0 0 {name=l12 sig_type=std_logic lab=VGND}
C {hustl_mux5_tinv.sym} 0 320 0 0 {name=x2}
C {lab_pin.sym} -80 280 0 0 {name=l13 sig_type=std_logic lab=D2}
C {lab_pin.sym} -80 300 0 0 {name=l14 sig_type=std_logic lab=S2}
C {lab_pin.sym} -80 320 0 0 {name=l15 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 80 320 0 1 {name=l16 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 340 0 0 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 360 0 0 {name=l18 sig_type=std_logic lab=VGND}
C {hustl_mux5_tinv.sym} 0 480 0 0 {name=x3}
C {lab_pin.sym} -80 440 0 0 {name=l19 sig_type=std_logic lab=D3}
C {lab_pin.sym} -80 460 0 0 {name=l20 sig_type=std_logic lab=S3}
C {lab_pin.sym} -80 480 0 0 {name=l21 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 80 480 0 1 {name=l22 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 500 0 0 {name=l23 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 520 0 0 {name=l24 sig_type=std_logic lab=VGND}
C {hustl_mux5_tinv.sym} 0 640 0 0 {name=x4}
C {lab_pin.sym} -80 600 0 0 {name=l25 sig_type=std_logic lab=D4}
C {lab_pin.sym} -80 620 0 0 {name=l26 sig_type=std_logic lab=S4}
C {lab_pin.sym} -80 640 0 0 {name=l27 sig_type=std_logic lab=SB4}
C {lab_pin.sym} 80 640 0 1 {name=l28 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 660 0 0 {name=l29 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 680 0 0 {name=l30 sig_type=std_logic lab=VGND}
C {hustl_mux5_ginv.sym} 300 0 0 0 {name=xo}
C {lab_pin.sym} 220 -20 0 0 {name=l31 sig_type=std_logic lab=gang}
C {lab_pin.sym} 380 -20 0 1 {name=l32 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 20 0 0 {name=l34 sig_type=std_logic lab=VGND}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=D0}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=D1}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=D2}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=D3}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=D4}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=S0}
C {ipin.sym} -300 -140 0 0 {name=p7 lab=S1}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=S2}
C {ipin.sym} -300 -100 0 0 {name=p9 lab=S3}
C {ipin.sym} -300 -80 0 0 {name=p10 lab=S4}
C {ipin.sym} -300 -60 0 0 {name=p11 lab=SB0}
C {ipin.sym} -300 -40 0 0 {name=p12 lab=SB1}
C {ipin.sym} -300 -20 0 0 {name=p13 lab=SB2}
C {ipin.sym} -300 0 0 0 {name=p14 lab=SB3}
C {ipin.sym} -300 20 0 0 {name=p15 lab=SB4}
C {opin.sym} 500 -260 0 0 {name=p16 lab=Y}
C {iopin.sym} 500 -240 0 0 {name=p17 lab=VPWR}
C {iopin.sym} 500 -220 0 0 {name=p18 lab=VGND}
T {hustl_mux5   written by xschem/gang.tcl} -200 -300 0 0 0.3 0.3 {}
