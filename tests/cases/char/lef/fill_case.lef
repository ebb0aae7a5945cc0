VERSION 5.7 ;
MACRO fill_case
  CLASS CORE SPACER ;
  FOREIGN fill_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE rodup_core ;
END fill_case
END LIBRARY
