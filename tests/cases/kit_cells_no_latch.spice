* kit_cells_no_latch.spice: the kit cells without sky130_fd_sc_hd__dlxtn_1
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
