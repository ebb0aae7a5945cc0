VERSION 5.7 ;
MACRO core_case
  CLASS CORE ;
  FOREIGN core_case ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE rodup_core ;
END core_case
END LIBRARY
