# pin-access gate case: A is exactly one Via1 Metal1 enclosure (0.21 x 0.29) on (0.96, 1.26): 1 access point
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_one
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_one 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kuls_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.065 1.405 ;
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
END pa_one

END LIBRARY
