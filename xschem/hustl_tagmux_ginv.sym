v {xschem version=3.4.5 file_version=1.2
* hustl_tagmux_ginv.sym   copied by xschem/gang.tcl from hustl_ginv.sym
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=VPWR dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VGND dir=inout}
T {@symname} -50 -65 0 0 0.3 0.3 {}
T {@name} -50 45 0 0 0.3 0.3 {}
T {A} -55 -27 0 0 0.2 0.2 {}
T {Y} 40 -27 0 0 0.2 0.2 {}
T {VPWR} -55 -7 0 0 0.2 0.2 {}
T {VGND} -55 13 0 0 0.2 0.2 {}
