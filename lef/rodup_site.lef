VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rodup_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.88 ;
END rodup_core

END LIBRARY
