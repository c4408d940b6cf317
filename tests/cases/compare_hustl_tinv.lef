VERSION 5.7 ;
MACRO hustl_tinv
  CLASS BLOCK ;
  SIZE 1.840 BY 3.400 ;
END hustl_tinv
END LIBRARY
