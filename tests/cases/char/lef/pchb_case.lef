VERSION 5.7 ;
MACRO pchb_case
  CLASS CORE ;
  FOREIGN pchb_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 5.880 ;
  SYMMETRY X Y ;
  SITE rodup_core ;
END pchb_case
END LIBRARY
