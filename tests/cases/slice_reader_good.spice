* two inverters in series and a tie-off device at the top
.subckt top A Y
+ VPWR VGND
x1 A mid VPWR VGND inv
x2 mid Y
+ VPWR VGND inv
XMT Y VGND VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends

.subckt inv A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
