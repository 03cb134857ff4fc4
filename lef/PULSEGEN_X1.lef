VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PULSEGEN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PULSEGEN_X1 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.55 1.04 1.6 ;
        RECT 1.36 1.55 1.52 1.575 ;
        RECT 5.68 1.55 5.84 1.575 ;
        RECT 1.36 1.575 1.825 1.6 ;
        RECT 5.375 1.575 5.84 1.785 ;
        RECT 0.64 1.6 1.825 1.76 ;
        RECT 0.88 1.76 1.04 1.81 ;
        RECT 1.36 1.76 1.825 1.785 ;
        RECT 1.36 1.785 1.52 2.835 ;
        RECT 5.68 1.785 5.84 3.07 ;
        RECT 0.88 2.81 1.04 2.835 ;
        RECT 0.88 2.835 1.52 3.045 ;
        RECT 0.88 3.045 1.04 3.07 ;
        RECT 1.36 3.045 1.52 3.07 ;
      LAYER Metal2 ;
        RECT 1.535 1.58 5.665 1.78 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.44 0.55 2.6 0.76 ;
        RECT 2.08 0.76 2.6 0.92 ;
        RECT 2.08 0.92 2.24 1.18 ;
        RECT 2.44 0.92 2.6 1.15 ;
        RECT 1.055 1.155 1.345 1.18 ;
        RECT 1.055 1.18 2.24 1.34 ;
        RECT 1.055 1.34 1.345 1.365 ;
        RECT 2.44 3.53 2.6 3.7 ;
        RECT 1.055 3.675 1.345 3.7 ;
        RECT 1.055 3.7 2.6 3.86 ;
        RECT 1.055 3.86 1.345 3.885 ;
        RECT 2.44 3.86 2.6 4.47 ;
      LAYER Metal2 ;
        RECT 1.1 1.115 1.3 3.925 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.425 3.84 5.585 4.82 ;
        RECT 1.72 4.22 1.88 4.82 ;
        RECT 3.16 4.22 3.32 4.82 ;
        RECT 6.76 4.22 6.92 4.82 ;
        RECT 0 4.82 9.12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 1.72 0.22 1.88 0.82 ;
        RECT 3.16 0.22 3.32 0.82 ;
        RECT 6.76 0.22 6.92 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.425 0.55 5.585 0.735 ;
      RECT 0.62 0.56 0.78 0.6 ;
      RECT 4.74 0.56 4.9 0.6 ;
      RECT 8.34 0.56 8.5 0.6 ;
      RECT 0.62 0.6 0.8 0.76 ;
      RECT 4.72 0.6 4.9 0.76 ;
      RECT 8.32 0.6 8.5 0.98 ;
      RECT 3.935 0.735 4.225 0.945 ;
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 0.16 0.76 0.8 0.92 ;
      RECT 4.72 0.76 5.12 0.92 ;
      RECT 0.16 0.92 0.32 2.02 ;
      RECT 4.96 0.92 5.12 3.255 ;
      RECT 4 0.945 4.16 1.18 ;
      RECT 5.425 0.945 5.585 1.15 ;
      RECT 8.32 0.98 8.48 1.18 ;
      RECT 3.04 1.18 4.16 1.34 ;
      RECT 6.64 1.18 8.72 1.34 ;
      RECT 3.04 1.34 3.2 1.55 ;
      RECT 6.64 1.34 6.8 1.55 ;
      RECT 8.56 1.34 8.72 3.28 ;
      RECT 2.08 1.55 2.24 1.6 ;
      RECT 2.8 1.55 3.2 1.6 ;
      RECT 3.52 1.55 3.68 1.6 ;
      RECT 4 1.55 4.16 1.6 ;
      RECT 4.48 1.55 4.64 1.6 ;
      RECT 6.4 1.55 6.8 1.76 ;
      RECT 7.12 1.55 7.28 1.6 ;
      RECT 7.6 1.55 7.76 1.6 ;
      RECT 8.08 1.55 8.24 1.6 ;
      RECT 2.08 1.6 3.2 1.76 ;
      RECT 3.52 1.6 4.64 1.76 ;
      RECT 7.12 1.6 8.24 1.76 ;
      RECT 2.08 1.76 2.24 2.86 ;
      RECT 2.8 1.76 2.96 1.81 ;
      RECT 3.52 1.76 3.68 2.835 ;
      RECT 4 1.76 4.16 1.81 ;
      RECT 4.48 1.76 4.64 1.81 ;
      RECT 6.4 1.76 6.56 3.07 ;
      RECT 7.12 1.76 7.28 2.86 ;
      RECT 7.6 1.76 7.76 1.81 ;
      RECT 8.08 1.76 8.24 1.81 ;
      RECT 0.16 2.02 0.56 2.18 ;
      RECT 0.4 2.18 0.56 3.28 ;
      RECT 2.8 2.81 2.96 2.86 ;
      RECT 4 2.81 4.16 2.86 ;
      RECT 4.48 2.81 4.64 2.86 ;
      RECT 7.6 2.81 7.76 2.86 ;
      RECT 8.08 2.81 8.24 2.86 ;
      RECT 3.455 2.835 3.745 2.86 ;
      RECT 2.08 2.86 3.2 3.02 ;
      RECT 3.455 2.86 4.64 3.02 ;
      RECT 7.12 2.86 8.24 3.02 ;
      RECT 2.08 3.02 2.24 3.07 ;
      RECT 2.8 3.02 3.2 3.07 ;
      RECT 3.455 3.02 3.745 3.045 ;
      RECT 4 3.02 4.16 3.07 ;
      RECT 4.48 3.02 4.64 3.07 ;
      RECT 7.12 3.02 7.28 3.28 ;
      RECT 7.6 3.02 7.76 3.07 ;
      RECT 8.08 3.02 8.24 3.07 ;
      RECT 3.52 3.045 3.68 3.07 ;
      RECT 3.04 3.07 3.2 3.28 ;
      RECT 1.535 3.255 1.825 3.28 ;
      RECT 4.895 3.255 5.185 3.465 ;
      RECT 6.335 3.255 6.625 3.28 ;
      RECT 0.4 3.28 1.825 3.44 ;
      RECT 3.04 3.28 4.16 3.44 ;
      RECT 6.335 3.28 7.28 3.44 ;
      RECT 8.32 3.28 8.72 3.44 ;
      RECT 0.64 3.44 0.8 4.06 ;
      RECT 1.535 3.44 1.825 3.465 ;
      RECT 4 3.44 4.16 4.095 ;
      RECT 6.335 3.44 6.625 3.465 ;
      RECT 8.32 3.44 8.48 4.06 ;
      RECT 4.96 3.465 5.12 3.7 ;
      RECT 4.72 3.7 5.12 3.86 ;
      RECT 6.04 3.84 6.2 4.095 ;
      RECT 4.72 3.86 4.88 4.06 ;
      RECT 0.62 4.06 0.8 4.44 ;
      RECT 4.72 4.06 4.9 4.44 ;
      RECT 8.32 4.06 8.5 4.44 ;
      RECT 3.935 4.095 4.225 4.305 ;
      RECT 5.855 4.095 6.2 4.305 ;
      RECT 6.04 4.305 6.2 4.44 ;
      RECT 0.62 4.44 0.78 4.48 ;
      RECT 4.74 4.44 4.9 4.48 ;
      RECT 8.34 4.44 8.5 4.48 ;
    LAYER Metal2 ;
      RECT 3.935 0.74 5.665 0.94 ;
      RECT 1.58 2.84 3.745 3.04 ;
      RECT 1.58 3.04 1.78 3.505 ;
      RECT 4.895 3.26 6.625 3.46 ;
      RECT 3.935 4.1 6.145 4.3 ;
  END
END PULSEGEN_X1
END LIBRARY
