v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hustl_latch   active-low D latch, Q = D while GATE_N is low} -200 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MPE
L=0.15
W=latch_mpe
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNE
L=0.15
W=latch_mne
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPD
L=0.15
W=latch_mpd
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MPC
L=0.15
W=latch_mpc
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MNC
L=0.15
W=latch_mnc
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MND
L=0.15
W=latch_mnd
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPF
L=0.15
W=latch_mpf
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MPH
L=0.15
W=latch_mph
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNH
L=0.15
W=latch_mnh
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNF
L=0.15
W=latch_mnf
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=MPK
L=0.15
W=latch_mpk
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MNK
L=0.15
W=latch_mnk
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MPQ
L=0.15
W=latch_mpq
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MNQ
L=0.15
W=latch_mnq
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -120 0 0 {name=l3 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -20 120 0 0 {name=l7 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 -230 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 -200 0 1 {name=l10 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 -200 0 0 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 -170 0 1 {name=l12 sig_type=std_logic lab=pi}
C {lab_pin.sym} 220 -110 0 1 {name=l13 sig_type=std_logic lab=pi}
C {lab_pin.sym} 220 -80 0 1 {name=l14 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 -80 0 0 {name=l15 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 220 -50 0 1 {name=l16 sig_type=std_logic lab=store}
C {lab_pin.sym} 220 50 0 1 {name=l17 sig_type=std_logic lab=store}
C {lab_pin.sym} 220 80 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 180 80 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 110 0 1 {name=l20 sig_type=std_logic lab=ni}
C {lab_pin.sym} 220 170 0 1 {name=l21 sig_type=std_logic lab=ni}
C {lab_pin.sym} 220 200 0 1 {name=l22 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 180 200 0 0 {name=l23 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 230 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 -230 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 420 -200 0 1 {name=l26 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -200 0 0 {name=l27 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 -170 0 1 {name=l28 sig_type=std_logic lab=pf}
C {lab_pin.sym} 420 -110 0 1 {name=l29 sig_type=std_logic lab=pf}
C {lab_pin.sym} 420 -80 0 1 {name=l30 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -80 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -50 0 1 {name=l32 sig_type=std_logic lab=store}
C {lab_pin.sym} 420 50 0 1 {name=l33 sig_type=std_logic lab=store}
C {lab_pin.sym} 420 80 0 1 {name=l34 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 380 80 0 0 {name=l35 sig_type=std_logic lab=GATE_N}
C {lab_pin.sym} 420 110 0 1 {name=l36 sig_type=std_logic lab=nf}
C {lab_pin.sym} 420 170 0 1 {name=l37 sig_type=std_logic lab=nf}
C {lab_pin.sym} 420 200 0 1 {name=l38 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 380 200 0 0 {name=l39 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 230 0 1 {name=l40 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 620 -150 0 1 {name=l41 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 -120 0 1 {name=l42 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 -120 0 0 {name=l43 sig_type=std_logic lab=store}
C {lab_pin.sym} 620 -90 0 1 {name=l44 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 90 0 1 {name=l45 sig_type=std_logic lab=fb}
C {lab_pin.sym} 620 120 0 1 {name=l46 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 580 120 0 0 {name=l47 sig_type=std_logic lab=store}
C {lab_pin.sym} 620 150 0 1 {name=l48 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 820 -150 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 -120 0 1 {name=l50 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 780 -120 0 0 {name=l51 sig_type=std_logic lab=store}
C {lab_pin.sym} 820 -90 0 1 {name=l52 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 90 0 1 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 120 0 1 {name=l54 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 780 120 0 0 {name=l55 sig_type=std_logic lab=store}
C {lab_pin.sym} 820 150 0 1 {name=l56 sig_type=std_logic lab=VGND}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=GATE_N}
C {opin.sym} 1000 -300 0 0 {name=p3 lab=Q}
C {iopin.sym} 1000 -280 0 0 {name=p4 lab=VPWR}
C {iopin.sym} 1000 -260 0 0 {name=p5 lab=VGND}
