* two devices and two capacitors, numbers chosen for a hand check
.subckt small A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
C0 A VGND 1e-15
C1 Y A 5e-16
.ends small
