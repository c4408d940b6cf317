* ----------------------------------------------------------------
* select_no_ends.spice   hustl_tinv cut off before its .ends
* ----------------------------------------------------------------
.subckt hustl_tinv A S SB Y VPWR VGND
X0 Y S nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
