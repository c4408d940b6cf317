// kit_no_module.v: instances outside any module
 sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
