VERSION 5.7 ;
MACRO classless_case
  FOREIGN classless_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE rodup_core ;
END classless_case
END LIBRARY
