* a device with a parameter that is not a number
.subckt small A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=zero ps=1.4 w=1 l=0.15
.ends small
