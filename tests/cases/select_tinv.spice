* ----------------------------------------------------------------
* select_tinv.spice   small hustl_tinv and hustl_ginv for the joins
* ----------------------------------------------------------------
.subckt hustl_tinv A S SB
+ Y VPWR VGND
X0 Y S nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y SB pmid VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 nmid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 pmid A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 Y nmid 7e-18
.ends hustl_tinv

.subckt hustl_ginv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends hustl_ginv
