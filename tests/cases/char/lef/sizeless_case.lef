VERSION 5.7 ;
MACRO sizeless_case
  CLASS CORE SPACER ;
  FOREIGN sizeless_case ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE rodup_core ;
END sizeless_case
END LIBRARY
