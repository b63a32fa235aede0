# LEF of kuls_tscwls_x1, written by kuls.views.lef from the cell's GDS. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kuls_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END kuls_dh

MACRO kuls_tscwls_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kuls_tscwls_x1 0 0 ;
  SIZE 10.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE kuls_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.91 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.55 2.675 1.81 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 4.53 6.88 7.01 ;
        RECT 6.095 6.59 6.615 6.85 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.64 2.08 7.9 3.56 ;
        RECT 6.62 2.135 6.88 3.56 ;
        RECT 0 3.56 10.08 4 ;
        RECT 7.13 4 7.39 5.47 ;
        RECT 9.08 4 9.34 5.48 ;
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
        RECT 1.35 0.22 1.61 0.86 ;
        RECT 2.37 0.22 2.63 0.86 ;
        RECT 3.39 0.22 3.65 1.155 ;
        RECT 4.41 0.22 4.67 1.155 ;
        RECT 4.92 0.22 5.18 0.86 ;
        RECT 5.94 0.22 6.2 0.86 ;
        RECT 6.96 0.22 7.22 0.86 ;
        RECT 7.98 0.22 8.24 0.86 ;
        RECT 7.13 6.41 7.39 7.34 ;
        RECT 8.15 6.8 8.41 7.34 ;
        RECT 0 7.34 10.08 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.86 0.4 2.12 0.905 ;
      RECT 2.88 0.555 3.14 1.55 ;
      RECT 3.9 0.555 4.16 1.55 ;
      RECT 5.43 0.555 5.69 1.04 ;
      RECT 6.45 0.555 6.71 1.3 ;
      RECT 7.47 0.555 7.73 1.81 ;
      RECT 5.43 1.04 6.45 1.3 ;
      RECT 4.875 1.07 5.225 1.33 ;
      RECT 4.92 1.33 5.18 1.81 ;
      RECT 2.88 1.55 4.92 1.81 ;
      RECT 7.73 1.55 8.72 1.81 ;
      RECT 8.72 1.55 8.98 2.385 ;
      RECT 2.88 1.81 3.14 3.03 ;
      RECT 3.9 1.81 4.16 3.03 ;
      RECT 8.21 2.035 8.47 3.045 ;
      RECT 2.37 2.09 2.63 3.03 ;
      RECT 3.39 2.09 3.65 3.03 ;
      RECT 7.13 2.135 7.39 2.75 ;
      RECT 8.675 2.565 9.025 2.825 ;
      RECT 8.165 3.045 8.515 3.305 ;
      RECT 2.35 4.22 4.18 4.48 ;
      RECT 7.595 4.49 7.945 4.75 ;
      RECT 7.64 5.175 7.9 6.14 ;
      RECT 9.59 5.175 9.85 7.105 ;
      RECT 7.085 5.88 7.435 6.14 ;
      RECT 7.9 5.88 9.385 6.14 ;
    LAYER Via1 ;
      RECT 1.895 0.45 2.085 0.64 ;
      RECT 5.465 0.905 5.655 1.095 ;
      RECT 2.405 2.465 2.595 2.655 ;
      RECT 3.425 2.465 3.615 2.655 ;
      RECT 7.165 2.51 7.355 2.7 ;
      RECT 8.755 2.6 8.945 2.79 ;
      RECT 2.405 4.255 2.595 4.445 ;
      RECT 3.425 4.255 3.615 4.445 ;
      RECT 7.675 4.525 7.865 4.715 ;
      RECT 7.675 5.255 7.865 5.445 ;
      RECT 7.165 5.915 7.355 6.105 ;
      RECT 9.625 5.915 9.815 6.105 ;
    LAYER Metal2 ;
      RECT 7.16 0.4 7.36 4.765 ;
      RECT 1.845 0.445 7.16 0.645 ;
      RECT 7.36 0.445 7.405 0.645 ;
      RECT 5.46 0.855 5.66 5.495 ;
      RECT 2.4 1.745 2.6 5.815 ;
      RECT 3.42 1.745 3.62 5.815 ;
      RECT 8.75 2.55 8.95 5.91 ;
      RECT 7.115 4.52 7.16 4.72 ;
      RECT 7.36 4.52 7.915 4.72 ;
      RECT 5.415 5.25 5.46 5.45 ;
      RECT 5.66 5.25 7.915 5.45 ;
      RECT 7.115 5.91 9.865 6.11 ;
      RECT 8.75 6.11 8.95 6.155 ;
    LAYER Via2 ;
      RECT 2.405 1.795 2.595 1.985 ;
      RECT 3.425 1.795 3.615 1.985 ;
      RECT 2.405 5.575 2.595 5.765 ;
      RECT 3.425 5.575 3.615 5.765 ;
  END
END kuls_tscwls_x1

END LIBRARY
