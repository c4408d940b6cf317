v {xschem version=3.4.5 file_version=1.2
* hustl_mux3.sym   written by xschem/gang.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=D0 dir=in}
T {D0} -55 -107 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=D1 dir=in}
T {D1} -55 -87 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=D2 dir=in}
T {D2} -55 -67 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=S0 dir=in}
T {S0} -55 -47 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=S1 dir=in}
T {S1} -55 -27 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=S2 dir=in}
T {S2} -55 -7 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=SB0 dir=in}
T {SB0} -55 13 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SB1 dir=in}
T {SB1} -55 33 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SB2 dir=in}
T {SB2} -55 53 0 0 0.2 0.2 {}
L 4 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=Y dir=out}
T {Y} 40 -107 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VPWR dir=inout}
T {VPWR} -55 73 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VGND dir=inout}
T {VGND} -55 93 0 0 0.2 0.2 {}
T {@symname} -50 -145 0 0 0.3 0.3 {}
T {@name} -50 125 0 0 0.3 0.3 {}
