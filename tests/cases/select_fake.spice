* ----------------------------------------------------------------
* select_fake.spice   behavioural hustl_mux3 for the select bench
* ----------------------------------------------------------------
* Y follows SB0, so it lags S0 by exactly the SB skew. VPWR feeds
* 100 uA times the product of S0 and S2 (each over VPWR) into VGND.
.subckt hustl_mux3 D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND
Bout Y VGND V = v(D0, VGND) > 0.5 * v(VPWR, VGND) ? v(VPWR, SB0) : v(SB0, VGND)
Bfight VPWR VGND I = 100u * v(S0, VGND) * v(S2, VGND) / (v(VPWR, VGND) * v(VPWR, VGND))
.ends hustl_mux3
