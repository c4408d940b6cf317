* ----------------------------------------------------------------
* select_kit_cells.spice   kit-like einvp_1 and inv_1 for the joins
* ----------------------------------------------------------------
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
X0 pu teb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Z A pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR TE teb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 Z A pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 pd TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 VGND TE teb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sky130_fd_sc_hd__einvp_1

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
