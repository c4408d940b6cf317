* hustl_ginv with its ports out of order, for the characteriser tests
.subckt hustl_ginv Y A VPWR VGND
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 m=1
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
