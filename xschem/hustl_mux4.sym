v {xschem version=3.4.5 file_version=1.2
* hustl_mux4.sym   written by xschem/gang.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 -60 150 60 150 {}
L 4 -60 -150 -60 150 {}
L 4 60 -150 60 150 {}
L 4 -80 -130 -60 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=D0 dir=in}
T {D0} -55 -137 0 0 0.2 0.2 {}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=D1 dir=in}
T {D1} -55 -117 0 0 0.2 0.2 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=D2 dir=in}
T {D2} -55 -97 0 0 0.2 0.2 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=D3 dir=in}
T {D3} -55 -77 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=S0 dir=in}
T {S0} -55 -57 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=S1 dir=in}
T {S1} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=S2 dir=in}
T {S2} -55 -17 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=S3 dir=in}
T {S3} -55 3 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=SB0 dir=in}
T {SB0} -55 23 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=SB1 dir=in}
T {SB1} -55 43 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=SB2 dir=in}
T {SB2} -55 63 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=SB3 dir=in}
T {SB3} -55 83 0 0 0.2 0.2 {}
L 4 60 -130 80 -130 {}
B 5 77.5 -132.5 82.5 -127.5 {name=Y dir=out}
T {Y} 40 -137 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VPWR dir=inout}
T {VPWR} -55 103 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VGND dir=inout}
T {VGND} -55 123 0 0 0.2 0.2 {}
T {@symname} -50 -175 0 0 0.3 0.3 {}
T {@name} -50 155 0 0 0.3 0.3 {}
