VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hustl_kit_slice ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 53960 53960 ) ;
ROW ROW_0 unithd 2760 5440 N DO 10 BY 1 STEP 920 0 ;
ROW ROW_1 unithd 2760 10880 FS DO 20 BY 1 STEP 920 0 ;
END DESIGN
