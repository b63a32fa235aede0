# LEF of kuls_tscwls_x2, written by kuls.views.lef from the cell's GDS. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kuls_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END kuls_dh

MACRO kuls_tscwls_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kuls_tscwls_x2 0 0 ;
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
    ANTENNADIFFAREA 0.418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.72 4.86 8.98 7.045 ;
        RECT 8.98 5.64 9.225 6.56 ;
        RECT 8.535 6.08 8.72 6.56 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.19 2.105 7.45 3.56 ;
        RECT 0 3.56 10.08 4 ;
        RECT 7.19 4 7.45 5.48 ;
        RECT 8.21 4 8.47 5.46 ;
        RECT 9.23 4 9.49 5.46 ;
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
        RECT 5.95 0.22 6.21 0.82 ;
        RECT 7.07 0.22 7.33 1.375 ;
        RECT 3.96 6.66 4.22 7.34 ;
        RECT 8.21 6.74 8.47 7.34 ;
        RECT 9.23 6.74 9.49 7.34 ;
        RECT 7.13 6.8 7.39 7.34 ;
        RECT 0 7.34 10.08 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.56 0.455 4.82 0.805 ;
      RECT 2.94 0.505 3.2 3.14 ;
      RECT 5.07 0.515 5.33 0.865 ;
      RECT 6.63 0.555 6.89 0.985 ;
      RECT 7.51 0.555 7.77 1.55 ;
      RECT 8.39 0.555 8.65 0.985 ;
      RECT 3.2 1.55 6.595 1.81 ;
      RECT 7.4 1.55 7.96 1.81 ;
      RECT 7.7 1.81 7.96 2.41 ;
      RECT 8.21 1.955 8.47 2.435 ;
      RECT 3.45 2.14 3.71 3.08 ;
      RECT 3.96 2.14 4.22 3.08 ;
      RECT 6.68 2.185 6.94 2.8 ;
      RECT 2.43 2.2 2.69 3.14 ;
      RECT 7.655 2.79 8.005 3.05 ;
      RECT 2.41 4.22 4.24 4.48 ;
      RECT 3.08 4.735 3.34 6.965 ;
      RECT 3.34 4.735 6.985 4.995 ;
      RECT 6.68 5.175 6.94 6.155 ;
      RECT 7.7 5.175 7.96 7.105 ;
      RECT 8.165 5.64 8.515 5.9 ;
      RECT 6.94 5.88 7.495 6.14 ;
      RECT 3.915 6.145 4.265 6.405 ;
    LAYER Via1 ;
      RECT 4.595 0.535 4.785 0.725 ;
      RECT 5.105 0.595 5.295 0.785 ;
      RECT 6.665 0.745 6.855 0.935 ;
      RECT 8.425 0.745 8.615 0.935 ;
      RECT 8.245 2.005 8.435 2.195 ;
      RECT 3.485 2.515 3.675 2.705 ;
      RECT 3.995 2.515 4.185 2.705 ;
      RECT 6.715 2.56 6.905 2.75 ;
      RECT 2.465 2.575 2.655 2.765 ;
      RECT 7.735 2.825 7.925 3.015 ;
      RECT 2.465 4.255 2.655 4.445 ;
      RECT 3.485 4.255 3.675 4.445 ;
      RECT 6.715 4.77 6.905 4.96 ;
      RECT 7.735 5.255 7.925 5.445 ;
      RECT 8.245 5.675 8.435 5.865 ;
      RECT 6.715 5.915 6.905 6.105 ;
      RECT 3.995 6.18 4.185 6.37 ;
    LAYER Metal2 ;
      RECT 3.99 0.275 4.19 0.32 ;
      RECT 4.59 0.275 4.79 0.775 ;
      RECT 3.945 0.32 4.59 0.52 ;
      RECT 4.79 0.32 4.835 0.52 ;
      RECT 3.99 0.52 4.19 6.42 ;
      RECT 5.1 0.545 5.3 6.155 ;
      RECT 8.24 0.695 8.44 2.245 ;
      RECT 6.615 0.74 8.24 0.94 ;
      RECT 8.44 0.74 8.665 0.94 ;
      RECT 2.46 1.745 2.66 5.815 ;
      RECT 3.48 1.745 3.68 5.815 ;
      RECT 6.71 2.51 6.91 5.01 ;
      RECT 7.73 2.775 7.93 5.67 ;
      RECT 7.685 5.67 8.485 5.87 ;
      RECT 5.055 5.91 5.1 6.11 ;
      RECT 5.3 5.91 6.955 6.11 ;
    LAYER Via2 ;
      RECT 2.465 1.795 2.655 1.985 ;
      RECT 3.485 1.795 3.675 1.985 ;
      RECT 2.465 5.575 2.655 5.765 ;
      RECT 3.485 5.575 3.675 5.765 ;
  END
END kuls_tscwls_x2

END LIBRARY
