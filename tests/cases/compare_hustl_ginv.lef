VERSION 5.7 ;
MACRO hustl_ginv
  CLASS BLOCK ;
  SIZE 1.380 BY 3.400 ;
END hustl_ginv
END LIBRARY
