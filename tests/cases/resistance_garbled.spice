* capacitor without a readable value
.subckt pair A Y VPWR VGND
C0 A Y 0.5f
C1 Y VGND 1.2x
.ends pair
