* inverter pair short of its last device
.subckt pair A Y VPWR VGND
X0 VGND A mid VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
X1 VPWR A mid VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 VGND mid Y VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1
+ ps=1 w=0.65 l=0.15
C0 A mid 0.5f
C1 mid VGND 1.5f
C2 Y VGND 2e-15
.ends pair
