* inverter pair whose first pair of devices drives two nets
.subckt pair A Y VPWR VGND
X0 VGND A a_10_20# VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 VPWR A a_30_40# VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 VGND a_10_20# Y VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1
+ ps=1 w=0.65 l=0.15
X3 VPWR a_10_20# Y VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 A a_10_20# 0.5f
C1 a_10_20# VGND 1.5f
C2 Y VGND 2e-15
.ends pair
