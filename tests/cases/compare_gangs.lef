VERSION 5.7 ;
MACRO hustl_mux3
  CLASS BLOCK ;
  SIZE 5.520 BY 4.080 ;
END hustl_mux3
MACRO hustl_mux4
  CLASS BLOCK ;
  SIZE 5.520 BY 4.080 ;
END hustl_mux4
MACRO hustl_mux5
  CLASS BLOCK ;
  SIZE 5.520 BY 4.080 ;
END hustl_mux5
MACRO hustl_tagmux
  CLASS BLOCK ;
  SIZE 5.520 BY 4.080 ;
END hustl_tagmux
END LIBRARY
