* kit_cells.spice: pin lines of the three kit cells of the kit build, no devices
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB
+ VPB VPWR Q
.ends
