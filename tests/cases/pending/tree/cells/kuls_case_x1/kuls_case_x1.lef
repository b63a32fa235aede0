# test case
SITE kuls_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END kuls_dh

MACRO kuls_case_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.80 BY 7.56 ;
  SITE kuls_dh ;
END kuls_case_x1
