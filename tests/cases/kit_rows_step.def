VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hustl_kit_slice ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 26980 26980 ) ;
ROW ROW_0 unithd 1380 2720 N DO 53 BY 1 STEP 461 0 ;
END DESIGN
