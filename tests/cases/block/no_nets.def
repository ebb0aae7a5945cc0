VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ddjoin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 23520 ) ;
ROW ROW_0 rodup_core 4800 5880 N DO 22 BY 1 STEP 480 0 ;
ROW ROW_1 rodup_core 4320 11760 FS DO 24 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - plain rodup_c2_1 + PLACED ( 4800 5880 ) N ;
    - keeper rodup_wc2_1 + PLACED ( 4320 11760 ) FS ;
END COMPONENTS
END DESIGN
