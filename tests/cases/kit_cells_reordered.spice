* kit_cells_reordered.spice: the kit cells with their pins in another order
.subckt sky130_fd_sc_hd__einvp_1 Z TE A VPWR VGND VPB VNB
.ends
.subckt sky130_fd_sc_hd__inv_1 Y A VPWR VGND VPB VNB
.ends
.subckt sky130_fd_sc_hd__dlxtn_1 Q GATE_N D VPWR VGND VPB VNB
.ends
