v {xschem version=3.4.5 file_version=1.2
* hustl_tagmux.sym   written by xschem/gang.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=D0 dir=in}
T {D0} -55 -57 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D1 dir=in}
T {D1} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=T dir=in}
T {T} -55 -17 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TB dir=in}
T {TB} -55 3 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=Y dir=out}
T {Y} 40 -57 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VPWR dir=inout}
T {VPWR} -55 23 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VGND dir=inout}
T {VGND} -55 43 0 0 0.2 0.2 {}
T {@symname} -50 -95 0 0 0.3 0.3 {}
T {@name} -50 75 0 0 0.3 0.3 {}
