# pin-access gate case: as pa_two, an OBS Metal2 0.205 from the Metal2 landing at x=0.48 (Mn_b 0.21): 1 access point
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pa_m2_0p205
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pa_m2_0p205 0 0 ;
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
    LAYER Metal2 ;
      RECT 0 0.9 0.175 1.6 ;
  END
END pa_m2_0p205

END LIBRARY
