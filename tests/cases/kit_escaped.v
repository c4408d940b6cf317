// kit_escaped.v: escaped instance and net names, with comments
module kit_escaped (a, y);
 input a;
 output y;
 wire \mid[0] ;
 /* the first inverter
    drives an escaped net */
 sky130_fd_sc_hd__inv_1 \u1/inv[0]  (.A(a), // input
    .Y(\mid[0] ));
 sky130_fd_sc_hd__inv_1 u2 (.A( \mid[0] ),
    .Y(y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
