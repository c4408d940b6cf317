* kit_path_caps.spice: capacitors of a small kit module, values chosen for a hand sum
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
C0 Q4 VGND 9f
.ends
.subckt hustl_kit_slice Q4 Q7 VPWR VGND
X0 n7 Q4 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 d7 n7 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Q4 VGND 1.5f
C1 n7 Q4 0.25f
C2 q4 VPWR 2e-16
C3 Q7 n7 0
C4 Q7 VGND 0.001p
C5 Q7
+ VPWR 3a
.ends
