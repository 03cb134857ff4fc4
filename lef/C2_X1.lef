VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO C2_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN C2_X1 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.351 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.55 1.04 1.6 ;
        RECT 1.6 1.55 1.76 1.6 ;
        RECT 0.64 1.6 1.76 1.76 ;
        RECT 0.88 1.76 1.04 2.835 ;
        RECT 1.6 1.76 1.76 1.81 ;
        RECT 1.6 2.81 1.76 2.86 ;
        RECT 0.88 2.835 1.345 2.86 ;
        RECT 0.88 2.86 1.76 3.02 ;
        RECT 0.88 3.02 1.345 3.045 ;
        RECT 1.6 3.02 1.76 3.07 ;
        RECT 0.88 3.045 1.04 3.07 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.351 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 1.55 2.24 2.415 ;
        RECT 3.52 1.55 3.68 2.835 ;
        RECT 2.015 2.415 2.305 2.625 ;
        RECT 2.08 2.625 2.24 2.835 ;
        RECT 2.015 2.835 2.305 3.045 ;
        RECT 3.455 2.835 3.745 3.045 ;
        RECT 2.08 3.045 2.24 3.07 ;
        RECT 3.52 3.045 3.68 3.07 ;
      LAYER Metal2 ;
        RECT 2.015 2.84 3.745 3.04 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.495 0.55 4.655 0.76 ;
        RECT 4.48 0.76 4.655 1.155 ;
        RECT 4.415 1.155 4.705 1.18 ;
        RECT 4.415 1.18 4.88 1.365 ;
        RECT 4.72 1.365 4.88 3.28 ;
        RECT 2.8 1.55 2.96 1.6 ;
        RECT 2.56 1.6 2.96 1.76 ;
        RECT 2.8 1.76 2.96 1.995 ;
        RECT 2.8 1.995 3.265 2.205 ;
        RECT 2.8 2.205 2.96 3.07 ;
        RECT 4.48 3.28 4.88 3.44 ;
        RECT 4.48 3.44 4.655 3.86 ;
        RECT 4.495 3.86 4.655 4.47 ;
      LAYER Metal2 ;
        RECT 3.98 1.16 4.705 1.36 ;
        RECT 3.98 1.36 4.18 1.58 ;
        RECT 3.02 1.58 4.18 1.78 ;
        RECT 3.02 1.78 3.22 2.245 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.24 4.22 1.4 4.82 ;
        RECT 3.88 4.22 4.04 4.82 ;
        RECT 0 4.82 5.28 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.24 0.22 1.4 0.82 ;
        RECT 3.88 0.22 4.04 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.625 0.56 0.785 0.6 ;
      RECT 2.44 0.56 2.6 0.575 ;
      RECT 3.16 0.56 3.32 0.6 ;
      RECT 2.44 0.575 2.76 0.735 ;
      RECT 0.625 0.6 0.945 0.76 ;
      RECT 3.04 0.6 3.32 0.98 ;
      RECT 2.44 0.735 2.785 0.945 ;
      RECT 0.625 0.76 1.04 0.92 ;
      RECT 0.88 0.92 1.04 1.18 ;
      RECT 3.04 0.98 3.2 1.18 ;
      RECT 3.455 1.155 3.745 1.18 ;
      RECT 0.88 1.18 3.2 1.34 ;
      RECT 3.455 1.18 4.16 1.34 ;
      RECT 3.455 1.34 3.745 1.365 ;
      RECT 4 1.34 4.16 1.55 ;
      RECT 4 1.55 4.4 1.76 ;
      RECT 4.24 1.76 4.4 2.86 ;
      RECT 4 2.86 4.4 3.07 ;
      RECT 4 3.07 4.16 3.7 ;
      RECT 3.455 3.675 3.745 3.7 ;
      RECT 0.88 3.7 3.2 3.86 ;
      RECT 3.455 3.7 4.16 3.86 ;
      RECT 0.88 3.86 1.04 4.12 ;
      RECT 3.04 3.86 3.2 4.06 ;
      RECT 3.455 3.86 3.745 3.885 ;
      RECT 3.04 4.06 3.32 4.44 ;
      RECT 2.44 4.095 2.785 4.305 ;
      RECT 0.625 4.12 1.04 4.28 ;
      RECT 0.625 4.28 0.945 4.44 ;
      RECT 2.44 4.305 2.76 4.465 ;
      RECT 0.625 4.44 0.785 4.48 ;
      RECT 3.16 4.44 3.32 4.48 ;
      RECT 2.44 4.465 2.6 4.48 ;
    LAYER Via1 ;
      RECT 2.545 0.745 2.735 0.935 ;
      RECT 3.505 1.165 3.695 1.355 ;
      RECT 4.465 1.165 4.655 1.355 ;
      RECT 3.025 2.005 3.215 2.195 ;
      RECT 2.065 2.845 2.255 3.035 ;
      RECT 3.505 2.845 3.695 3.035 ;
      RECT 3.505 3.685 3.695 3.875 ;
      RECT 2.545 4.105 2.735 4.295 ;
    LAYER Metal2 ;
      RECT 2.54 0.695 2.74 1.16 ;
      RECT 2.54 1.16 3.745 1.36 ;
      RECT 3.5 3.635 3.7 4.1 ;
      RECT 2.495 4.1 3.7 4.3 ;
  END
END C2_X1
END LIBRARY
