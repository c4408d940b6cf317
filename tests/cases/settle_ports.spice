* a hustl_slice subcircuit without the port Q7, for the bench's port check
.subckt hustl_slice CDB DN MF Q0 Q6 VPWR VGND
.ends
