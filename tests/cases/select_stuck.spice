* ----------------------------------------------------------------
* select_stuck.spice   hustl_mux3 whose Y never leaves VGND
* ----------------------------------------------------------------
.subckt hustl_mux3 D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND
Rout Y VGND 1k
Rload VPWR VGND 100k
.ends hustl_mux3
