v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_mux5_tinv   tri-state inverter, Y = !A while S is high} -200 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MPA
L=0.15
W=mux5_mpa
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPSB
L=0.15
W=mux5_mpsb
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNS
L=0.15
W=mux5_mns
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNA
L=0.15
W=mux5_mna
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 20 -40 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -40 0 0 {name=l7 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 -10 0 1 {name=l8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -20 60 0 0 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 90 0 1 {name=l12 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 20 110 0 1 {name=l13 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 20 140 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -20 140 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=VGND}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=S}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=SB}
C {opin.sym} 200 -200 0 0 {name=p4 lab=Y}
C {iopin.sym} 200 -180 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 200 -160 0 0 {name=p6 lab=VGND}
T {hustl_mux5_tinv   written by xschem/gang.tcl} -200 -300 0 0 0.3 0.3 {}
