* ----------------------------------------------------------------
* crosscheck_ports.spice   hustl_tinv with its ports reordered
* ----------------------------------------------------------------
.subckt hustl_tinv Y VGND VPWR
+ A SB S
XMPA pmid A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.00
XMPSB Y SB pmid VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.00
XMNS Y S nmid VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XMNA nmid A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
