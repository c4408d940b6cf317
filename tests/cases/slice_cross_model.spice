* a device model outside the calculation's model card
.subckt small A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=0.15
.ends small
