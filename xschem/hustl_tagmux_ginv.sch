v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_tagmux_ginv   gang output inverter, Y = !A} -200 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP
L=0.15
W=tagmux_mpo
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN
L=0.15
W=tagmux_mno
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -60 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -20 60 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} 200 -200 0 0 {name=p2 lab=Y}
C {iopin.sym} 200 -180 0 0 {name=p3 lab=VPWR}
C {iopin.sym} 200 -160 0 0 {name=p4 lab=VGND}
T {hustl_tagmux_ginv   written by xschem/gang.tcl} -200 -300 0 0 0.3 0.3 {}
