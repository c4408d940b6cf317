* kit_cells_extra_pin.spice: an inv_1 with a pin SLEEP that the kit build leaves open
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
.ends
.subckt sky130_fd_sc_hd__inv_1 A SLEEP VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
.ends
