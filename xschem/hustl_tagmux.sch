v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_tagmux   gang of 2 tri-state inverters on node gang} -200 -340 0 0 0.4 0.4 {}
C {hustl_tagmux_tinv.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=D0}
C {lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=TB}
C {lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=VGND}
C {hustl_tagmux_tinv.sym} 0 160 0 0 {name=x1}
C {lab_pin.sym} -80 120 0 0 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} -80 140 0 0 {name=l8 sig_type=std_logic lab=T}
C {lab_pin.sym} -80 160 0 0 {name=l9 sig_type=std_logic lab=TB}
C {lab_pin.sym} 80 160 0 1 {name=l10 sig_type=std_logic lab=gang}
C {lab_pin.sym} -80 180 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -80 200 0 0 {name=l12 sig_type=std_logic lab=VGND}
C {hustl_tagmux_ginv.sym} 300 0 0 0 {name=xo}
C {lab_pin.sym} 220 -20 0 0 {name=l13 sig_type=std_logic lab=gang}
C {lab_pin.sym} 380 -20 0 1 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 0 0 0 {name=l15 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 20 0 0 {name=l16 sig_type=std_logic lab=VGND}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=D0}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=D1}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=T}
C {ipin.sym} -300 -200 0 0 {name=p4 lab=TB}
C {opin.sym} 500 -260 0 0 {name=p5 lab=Y}
C {iopin.sym} 500 -240 0 0 {name=p6 lab=VPWR}
C {iopin.sym} 500 -220 0 0 {name=p7 lab=VGND}
T {hustl_tagmux   written by xschem/gang.tcl} -200 -300 0 0 0.3 0.3 {}
