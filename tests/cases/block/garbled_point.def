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
NETS 3 ;
    - enable ( plain Y ) ( keeper Y ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 1000 0 ) ( * 3000 )
      NEW Metal3 ( 1000 3000 ) ( 4000 * )
      NEW Metal2 ( 1000 3000 ) Via2_YX
      NEW Metal1 ( 500 500 ) RECT ( -50 -50 50 50 ) ;
    - enable0 ( PIN enable0 ) ( plain A ) + USE SIGNAL
      + ROUTED Metal1 ( 2000 2000 ) ( 2000 2500 ) ( 2600 two ) ;
    - enable1 ( PIN enable1 ) ( plain B ) + USE SIGNAL ;
END NETS
END DESIGN
