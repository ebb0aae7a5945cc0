VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ddjoin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 17640 ) ;
ROW ROW_0 rodup_core 4800 5880 N DO 22 BY 1 STEP 480 0 ;
COMPONENTS 7 ;
    - endcap_left rodup_tap_1 + FIXED ( 4800 5880 ) N ;
