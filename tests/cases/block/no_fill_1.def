VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ddjoin ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 17640 ) ;
ROW ROW_0 rodup_core 4800 5880 N DO 22 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - endcap_left rodup_tap_1 + FIXED ( 4800 5880 ) N ;
    - keeper rodup_wc2_1 + PLACED ( 5760 5880 ) N ;
    - fixed_fill_8 rodup_fill_8 + FIXED ( 8640 5880 ) N ;
    - fixed_fill_4 rodup_fill_4 + FIXED ( 12480 5880 ) N ;
    - fixed_fill_2 rodup_fill_2 + FIXED ( 14400 5880 ) N ;
    - endcap_right rodup_tap_1 + FIXED ( 15840 5880 ) N ;
END COMPONENTS
END DESIGN
