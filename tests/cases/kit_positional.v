// kit_positional.v: connections by position, which the kit build never writes
module kit_positional (a, y);
 input a;
 output y;
 sky130_fd_sc_hd__inv_1 u1 (a, y);
endmodule
