// kit_garbled_connection.v: one connection without its parentheses
module kit_garbled (a, y);
 input a;
 output y;
 wire mid;
 sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(mid));
 sky130_fd_sc_hd__inv_1 u2 (.A mid, .Y(y));
endmodule
