* a resistor, which the hand calculation does not know
.subckt small A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=0.15
R0 A Y 100
.ends small
