# pin-access gate case: A spans the Metal2 tracks x=0.48 and 0.96 on y=1.26: 2 access points
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_two
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_two 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kuls_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 1.065 1.405 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
END pa_two

END LIBRARY
