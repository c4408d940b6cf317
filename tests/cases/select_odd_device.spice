* ----------------------------------------------------------------
* select_odd_device.spice   hustl_ginv holding an inductor
* ----------------------------------------------------------------
.subckt hustl_ginv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
L1 Y VPWR 1n
.ends hustl_ginv
