VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_12
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
END sky130_fd_sc_hd__inv_12
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
END LIBRARY
