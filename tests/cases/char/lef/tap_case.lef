VERSION 5.7 ;
MACRO tap_case
  CLASS CORE WELLTAP ;
  FOREIGN tap_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE rodup_core ;
END tap_case
END LIBRARY
