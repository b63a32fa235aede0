# LEF of kuls_wls_x1, written by kuls.views.lef from the cell's GDS. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kuls_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END kuls_dh

MACRO kuls_wls_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kuls_wls_x1 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kuls_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7085 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.55 2.565 1.81 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2822 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.21 5.065 8.745 7.095 ;
        RECT 8.055 5.55 8.21 6.61 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.56 2.08 7.82 3.56 ;
        RECT 0 3.56 10.08 4 ;
        RECT 6.68 4 6.94 5.48 ;
        RECT 7.7 4 7.96 5.37 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.69 10.08 2.09 ;
        RECT 0 5.47 10.08 5.87 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 2.26 0.22 2.52 1.105 ;
        RECT 3.62 0.22 3.88 0.76 ;
        RECT 5.07 0.22 5.33 1.12 ;
        RECT 9.69 0.22 9.95 0.905 ;
        RECT 7.7 6.79 7.96 7.34 ;
        RECT 6.62 6.8 6.88 7.34 ;
        RECT 0 7.34 10.08 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.56 0.455 4.82 0.805 ;
      RECT 2.94 0.505 3.2 3.14 ;
      RECT 5.95 0.52 6.21 2.23 ;
      RECT 8.81 0.6 9.07 2.455 ;
      RECT 9.25 1.115 9.51 1.465 ;
      RECT 3.2 1.55 5.375 1.81 ;
      RECT 7.885 1.55 8.56 1.81 ;
      RECT 8.3 1.81 8.56 2.385 ;
      RECT 6.21 1.97 6.94 2.23 ;
      RECT 3.45 2.14 3.71 3.08 ;
      RECT 3.96 2.14 4.22 3.08 ;
      RECT 2.43 2.2 2.69 3.14 ;
      RECT 6.68 2.23 6.94 3.075 ;
      RECT 8.255 2.59 8.605 2.85 ;
      RECT 2.41 4.22 4.24 4.48 ;
      RECT 7.19 4.61 7.45 7.105 ;
      RECT 8.165 4.625 8.515 4.885 ;
      RECT 6.635 5.66 6.985 5.92 ;
    LAYER Via1 ;
      RECT 4.595 0.535 4.785 0.725 ;
      RECT 9.285 1.195 9.475 1.385 ;
      RECT 6.715 2.51 6.905 2.7 ;
      RECT 3.485 2.515 3.675 2.705 ;
      RECT 3.995 2.515 4.185 2.705 ;
      RECT 2.465 2.575 2.655 2.765 ;
      RECT 8.335 2.625 8.525 2.815 ;
      RECT 2.465 4.255 2.655 4.445 ;
      RECT 3.485 4.255 3.675 4.445 ;
      RECT 7.225 4.66 7.415 4.85 ;
      RECT 8.245 4.66 8.435 4.85 ;
      RECT 6.715 5.695 6.905 5.885 ;
    LAYER Metal2 ;
      RECT 3.99 0.275 4.19 0.32 ;
      RECT 4.59 0.275 4.79 0.32 ;
      RECT 9.28 0.275 9.48 1.435 ;
      RECT 3.945 0.32 9.28 0.52 ;
      RECT 9.48 0.32 9.525 0.52 ;
      RECT 3.99 0.52 4.19 2.755 ;
      RECT 4.59 0.52 4.79 0.775 ;
      RECT 2.46 1.745 2.66 5.815 ;
      RECT 3.48 1.745 3.68 5.815 ;
      RECT 6.71 2.46 6.91 2.62 ;
      RECT 6.665 2.62 8.575 2.82 ;
      RECT 6.71 2.82 6.91 5.935 ;
      RECT 7.175 4.655 8.485 4.855 ;
    LAYER Via2 ;
      RECT 2.465 1.795 2.655 1.985 ;
      RECT 3.485 1.795 3.675 1.985 ;
      RECT 2.465 5.575 2.655 5.765 ;
      RECT 3.485 5.575 3.675 5.765 ;
  END
END kuls_wls_x1

END LIBRARY
