VERSION 5.7 ;
MACRO hustl_ginv
  CLASS BLOCK ;
  SIZE 0.920 BY 4.080 ;
END hustl_ginv
END LIBRARY
