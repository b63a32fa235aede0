# LEF of kuls_fill_x2, written by kuls.views.lef from the cell's GDS. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kuls_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END kuls_dh

MACRO kuls_fill_x2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kuls_fill_x2 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kuls_dh ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.69 0.96 2.09 ;
        RECT 0 5.47 0.96 5.87 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0 7.34 0.96 7.78 ;
    END
  END VSS
END kuls_fill_x2

END LIBRARY
