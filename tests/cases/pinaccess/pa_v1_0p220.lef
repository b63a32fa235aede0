# pin-access gate case: as pa_two, an OBS Via1 exactly 0.22 above the cut at (0.48, 1.26): 2 access points
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_v1_0p220
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_v1_0p220 0 0 ;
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
  OBS
    LAYER Via1 ;
      RECT 0.385 1.575 0.575 1.765 ;
  END
END pa_v1_0p220

END LIBRARY
