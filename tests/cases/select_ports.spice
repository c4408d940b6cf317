* ----------------------------------------------------------------
* select_ports.spice   hustl_mux3 with its ports in another order
* ----------------------------------------------------------------
.subckt hustl_mux3 VGND VPWR Y D2 D1 D0 S2 S1 S0 SB2 SB1 SB0
R0 Y VGND 1k
.ends hustl_mux3

.subckt hustl_mux4 D0 D1 D2 D3 S0 S1 S2 S3 SB0 SB1 SB2 Y VPWR VGND
R0 Y VGND 1k
.ends hustl_mux4
