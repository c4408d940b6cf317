* x1 leaves out VGND
.subckt top A Y VPWR VGND
x1 A Y VPWR inv
.ends
.subckt inv A Y VPWR VGND
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
