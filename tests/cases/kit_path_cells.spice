* kit_path_cells.spice: kit cells with pin capacitance chosen for a hand sum
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
C0 A VGND 0.5f
C1 TE VGND 0.125f
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
C0 A VGND 0.25f
C1 Y VPWR 0.125f
.ends
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
C0 D VGND 0.2f
C1 GATE_N VGND 0.1f
C2 Q VGND 0.75f
C3 Q VPWR 0.25f
.ends
