// kit_twice.v: one instance name given twice
module kit_twice (a, y);
 input a;
 output y;
 wire mid;
 sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(mid));
 sky130_fd_sc_hd__inv_1 u1 (.A(mid), .Y(y));
endmodule
