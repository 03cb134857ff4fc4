VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HLATN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HLATN_X1 0 0 ;
  SIZE 26.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4444 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.8 0.55 23.96 0.76 ;
        RECT 14.9 0.6 15.06 1.02 ;
        RECT 23.68 0.76 23.96 1.15 ;
        RECT 14.74 1.02 15.06 1.155 ;
        RECT 23.68 1.15 23.905 1.155 ;
        RECT 11.135 1.155 11.425 1.365 ;
        RECT 14.495 1.155 15.06 1.34 ;
        RECT 23.615 1.155 23.905 1.365 ;
        RECT 14.495 1.34 14.785 1.365 ;
        RECT 11.2 1.365 11.36 2.415 ;
        RECT 11.135 2.415 11.425 2.625 ;
        RECT 11.2 2.625 11.36 3.28 ;
        RECT 10.24 3.28 11.36 3.44 ;
        RECT 10.24 3.44 10.4 3.68 ;
        RECT 25.055 3.675 25.345 3.885 ;
        RECT 10.14 3.68 10.4 4.02 ;
        RECT 25.12 3.885 25.345 3.89 ;
        RECT 25.12 3.89 25.4 4.28 ;
        RECT 10.14 4.02 10.3 4.44 ;
        RECT 25.24 4.28 25.4 4.49 ;
      LAYER Metal2 ;
        RECT 11.135 1.16 23.905 1.36 ;
        RECT 23.66 1.36 23.86 1.58 ;
        RECT 23.66 1.58 25.78 1.78 ;
        RECT 25.58 1.78 25.78 3.68 ;
        RECT 25.055 3.68 25.78 3.88 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9904 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.56 1.55 14.72 1.6 ;
        RECT 15.76 1.55 15.92 1.6 ;
        RECT 22.24 1.55 22.4 2.415 ;
        RECT 23.44 1.55 23.6 1.6 ;
        RECT 24.16 1.55 24.32 1.6 ;
        RECT 14.56 1.6 15.92 1.76 ;
        RECT 23.44 1.6 24.32 1.76 ;
        RECT 14.56 1.76 14.72 2.415 ;
        RECT 15.76 1.76 15.92 1.81 ;
        RECT 23.44 1.76 23.6 2.415 ;
        RECT 24.16 1.76 24.32 1.81 ;
        RECT 14.495 2.415 14.785 2.625 ;
        RECT 22.175 2.415 22.465 2.625 ;
        RECT 23.135 2.415 23.6 2.44 ;
        RECT 23.135 2.44 24.32 2.6 ;
        RECT 23.135 2.6 23.425 2.625 ;
        RECT 24.16 2.6 24.32 3.07 ;
        RECT 14.56 2.625 14.72 2.86 ;
        RECT 22.24 2.625 22.4 3.07 ;
        RECT 15.76 2.81 15.92 2.835 ;
        RECT 15.76 2.835 16.225 2.86 ;
        RECT 14.56 2.86 16.225 3.02 ;
        RECT 14.56 3.02 14.72 3.07 ;
        RECT 15.76 3.02 16.225 3.045 ;
        RECT 15.76 3.045 15.92 3.07 ;
      LAYER Metal2 ;
        RECT 15.98 2.42 23.425 2.62 ;
        RECT 15.98 2.62 16.18 3.085 ;
    END
  END G
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.7298 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.185 0.55 17.345 0.76 ;
        RECT 18.52 0.55 18.68 0.735 ;
        RECT 16.415 0.735 16.705 0.76 ;
        RECT 18.335 0.735 18.68 0.945 ;
        RECT 16.415 0.76 17.36 0.92 ;
        RECT 16.415 0.92 16.705 0.945 ;
        RECT 16.96 0.92 17.345 1.15 ;
        RECT 18.52 0.945 18.68 1.15 ;
        RECT 16.96 1.15 17.12 2.415 ;
        RECT 16.895 2.415 17.185 2.625 ;
        RECT 16.96 2.625 17.12 3.28 ;
        RECT 16.96 3.28 17.36 3.44 ;
        RECT 17.185 3.44 17.36 3.86 ;
        RECT 18.52 3.53 18.68 4.095 ;
        RECT 17.185 3.86 17.345 4.095 ;
        RECT 16.895 4.095 17.345 4.12 ;
        RECT 18.335 4.095 18.68 4.305 ;
        RECT 16.895 4.12 17.36 4.28 ;
        RECT 16.895 4.28 17.345 4.305 ;
        RECT 17.185 4.305 17.345 4.47 ;
        RECT 18.52 4.305 18.68 4.47 ;
      LAYER Metal2 ;
        RECT 16.415 0.74 18.625 0.94 ;
        RECT 16.895 4.1 18.625 4.3 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.56 3.53 5.72 4.82 ;
        RECT 7 3.53 7.16 4.82 ;
        RECT 8.44 3.53 8.6 4.82 ;
        RECT 17.8 3.53 17.96 4.82 ;
        RECT 15.505 3.84 15.665 4.82 ;
        RECT 21.88 4.13 22.04 4.82 ;
        RECT 12.67 4.28 12.83 4.82 ;
        RECT 19.36 4.28 19.52 4.82 ;
        RECT 0 4.82 26.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 26.88 0.22 ;
        RECT 5.56 0.22 5.72 1.15 ;
        RECT 7 0.22 7.16 1.15 ;
        RECT 8.44 0.22 8.6 1.15 ;
        RECT 12.67 0.22 12.83 0.76 ;
        RECT 15.505 0.22 15.665 1.2 ;
        RECT 17.8 0.22 17.96 1.15 ;
        RECT 19.15 0.22 19.31 0.76 ;
        RECT 21.88 0.22 22.04 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.05 0.5 14.21 0.6 ;
      RECT 20.53 0.5 20.69 0.6 ;
      RECT 0.625 0.55 0.785 0.76 ;
      RECT 1.24 0.55 1.4 0.735 ;
      RECT 1.96 0.55 2.12 0.76 ;
      RECT 2.68 0.55 2.84 0.735 ;
      RECT 3.4 0.55 3.56 0.76 ;
      RECT 4.12 0.55 4.28 0.735 ;
      RECT 4.84 0.55 5 0.76 ;
      RECT 6.28 0.55 6.44 0.76 ;
      RECT 7.72 0.55 7.88 0.76 ;
      RECT 9.055 0.55 9.215 0.76 ;
      RECT 23.185 0.55 23.345 0.735 ;
      RECT 10.225 0.56 10.385 0.6 ;
      RECT 11.32 0.56 11.48 0.6 ;
      RECT 24.52 0.56 24.68 0.575 ;
      RECT 25.135 0.56 25.295 0.6 ;
      RECT 24.52 0.575 24.84 0.735 ;
      RECT 10.225 0.6 10.4 0.98 ;
      RECT 11.32 0.6 11.64 0.76 ;
      RECT 14.05 0.6 14.24 0.92 ;
      RECT 16.015 0.6 16.175 1.02 ;
      RECT 20.53 0.6 20.72 0.92 ;
      RECT 22.495 0.6 22.655 1.02 ;
      RECT 25.12 0.6 25.295 0.98 ;
      RECT 21.04 0.65 21.34 1.07 ;
      RECT 0.095 0.735 0.385 0.945 ;
      RECT 1.055 0.735 1.4 0.945 ;
      RECT 2.495 0.735 2.84 0.945 ;
      RECT 3.935 0.735 4.28 0.945 ;
      RECT 12.095 0.735 12.385 0.945 ;
      RECT 23.135 0.735 23.425 0.945 ;
      RECT 24.52 0.735 24.865 0.945 ;
      RECT 25.535 0.735 25.825 0.76 ;
      RECT 0.625 0.76 0.8 1.155 ;
      RECT 1.96 0.76 2.24 1.15 ;
      RECT 3.4 0.76 3.68 1.15 ;
      RECT 4.84 0.76 5.12 1.15 ;
      RECT 6.28 0.76 6.56 1.15 ;
      RECT 7.72 0.76 8 1.15 ;
      RECT 9.04 0.76 9.215 1.155 ;
      RECT 11.32 0.76 11.84 0.92 ;
      RECT 25.535 0.76 26 0.945 ;
      RECT 11.68 0.92 11.84 3.7 ;
      RECT 14.08 0.92 14.24 4.12 ;
      RECT 20.56 0.92 20.72 1.18 ;
      RECT 0.16 0.945 0.32 3.255 ;
      RECT 1.24 0.945 1.4 1.15 ;
      RECT 2.68 0.945 2.84 1.15 ;
      RECT 4.12 0.945 4.28 1.15 ;
      RECT 12.16 0.945 12.32 1.6 ;
      RECT 23.185 0.945 23.345 1.15 ;
      RECT 25.84 0.945 26 2.44 ;
      RECT 10.24 0.98 10.4 1.18 ;
      RECT 25.12 0.98 25.28 1.18 ;
      RECT 16 1.02 16.175 1.18 ;
      RECT 22.48 1.02 22.655 1.18 ;
      RECT 21.04 1.07 21.2 3.28 ;
      RECT 2.015 1.15 2.24 1.155 ;
      RECT 3.455 1.15 3.68 1.155 ;
      RECT 4.895 1.15 5.12 1.155 ;
      RECT 6.335 1.15 6.56 1.155 ;
      RECT 7.775 1.15 8 1.155 ;
      RECT 0.575 1.155 0.865 1.365 ;
      RECT 2.015 1.155 2.305 1.365 ;
      RECT 3.455 1.155 3.745 1.365 ;
      RECT 4.895 1.155 5.185 1.365 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 7.775 1.155 8.065 1.365 ;
      RECT 9.04 1.155 9.505 1.34 ;
      RECT 10 1.18 10.4 1.34 ;
      RECT 16 1.18 16.4 1.34 ;
      RECT 19.36 1.18 20.72 1.34 ;
      RECT 22.48 1.18 22.88 1.34 ;
      RECT 25.12 1.18 25.52 1.34 ;
      RECT 9.215 1.34 9.505 1.365 ;
      RECT 10 1.34 10.16 2.02 ;
      RECT 16.24 1.34 16.4 2.44 ;
      RECT 19.36 1.34 19.52 1.6 ;
      RECT 22.72 1.34 22.88 2.86 ;
      RECT 25.36 1.34 25.52 2.415 ;
      RECT 0.88 1.55 1.04 1.6 ;
      RECT 1.6 1.55 1.76 1.6 ;
      RECT 2.32 1.55 2.48 1.6 ;
      RECT 3.04 1.55 3.2 1.6 ;
      RECT 3.76 1.55 3.92 1.6 ;
      RECT 4.48 1.55 4.64 1.6 ;
      RECT 5.2 1.55 5.36 1.6 ;
      RECT 5.92 1.55 6.08 1.6 ;
      RECT 6.64 1.55 6.8 1.6 ;
      RECT 7.36 1.55 7.52 1.6 ;
      RECT 8.08 1.55 8.24 1.6 ;
      RECT 8.8 1.55 8.96 1.6 ;
      RECT 10.48 1.55 10.64 2.835 ;
      RECT 13.36 1.55 13.52 1.6 ;
      RECT 17.44 1.55 17.6 1.6 ;
      RECT 18.16 1.55 18.32 1.6 ;
      RECT 18.88 1.55 19.04 1.6 ;
      RECT 19.84 1.55 20 2.02 ;
      RECT 21.52 1.55 21.68 1.575 ;
      RECT 24.88 1.55 25.04 2.02 ;
      RECT 21.52 1.575 21.985 1.785 ;
      RECT 0.88 1.6 4.88 1.76 ;
      RECT 5.2 1.6 8.96 1.76 ;
      RECT 12.16 1.6 13.52 1.76 ;
      RECT 17.44 1.6 19.52 1.76 ;
      RECT 0.88 1.76 1.04 2.86 ;
      RECT 1.6 1.76 1.76 1.81 ;
      RECT 2.32 1.76 2.48 1.81 ;
      RECT 3.04 1.76 3.2 1.81 ;
      RECT 3.76 1.76 3.92 1.81 ;
      RECT 4.48 1.76 4.88 1.81 ;
      RECT 5.2 1.76 5.36 1.81 ;
      RECT 5.92 1.76 6.08 1.81 ;
      RECT 6.64 1.76 6.8 1.81 ;
      RECT 7.36 1.76 7.52 1.81 ;
      RECT 8.08 1.76 8.24 1.81 ;
      RECT 8.8 1.76 8.96 2.44 ;
      RECT 12.16 1.76 12.32 2.86 ;
      RECT 13.36 1.76 13.52 1.81 ;
      RECT 17.44 1.76 17.6 2.86 ;
      RECT 18.16 1.76 18.32 1.81 ;
      RECT 18.88 1.76 19.04 1.81 ;
      RECT 21.52 1.785 21.68 3.07 ;
      RECT 4.72 1.81 4.88 2.02 ;
      RECT 8.255 1.995 8.545 2.02 ;
      RECT 9.215 1.995 9.505 2.02 ;
      RECT 17.855 1.995 18.145 2.02 ;
      RECT 4.72 2.02 8.545 2.18 ;
      RECT 9.215 2.02 10.16 2.18 ;
      RECT 17.855 2.02 20 2.18 ;
      RECT 24.64 2.02 25.04 2.18 ;
      RECT 8.255 2.18 8.545 2.205 ;
      RECT 9.215 2.18 9.505 2.205 ;
      RECT 17.855 2.18 18.145 2.205 ;
      RECT 19.84 2.18 20 3.07 ;
      RECT 24.64 2.18 24.8 2.415 ;
      RECT 9.695 2.415 9.985 2.44 ;
      RECT 24.575 2.415 24.865 2.625 ;
      RECT 25.055 2.415 25.52 2.6 ;
      RECT 8.8 2.44 9.985 2.6 ;
      RECT 16.24 2.44 16.64 2.6 ;
      RECT 25.84 2.44 26.24 2.6 ;
      RECT 8.8 2.6 8.96 2.86 ;
      RECT 9.695 2.6 9.985 2.625 ;
      RECT 16.48 2.6 16.64 3.28 ;
      RECT 25.055 2.6 25.345 2.625 ;
      RECT 26.08 2.6 26.24 3.28 ;
      RECT 24.64 2.625 24.8 2.81 ;
      RECT 1.6 2.81 1.76 2.86 ;
      RECT 2.32 2.81 2.48 2.86 ;
      RECT 3.04 2.81 3.2 2.86 ;
      RECT 3.76 2.81 3.92 2.86 ;
      RECT 4.48 2.81 4.64 2.86 ;
      RECT 5.2 2.81 5.36 2.86 ;
      RECT 5.92 2.81 6.08 2.86 ;
      RECT 6.64 2.81 6.8 2.86 ;
      RECT 7.36 2.81 7.52 2.86 ;
      RECT 8.08 2.81 8.24 2.86 ;
      RECT 13.36 2.81 13.52 2.86 ;
      RECT 18.16 2.81 18.32 2.86 ;
      RECT 18.88 2.81 19.04 2.86 ;
      RECT 24.64 2.81 25.04 2.86 ;
      RECT 25.6 2.81 25.76 2.86 ;
      RECT 10.48 2.835 10.945 3.045 ;
      RECT 23.615 2.835 23.905 2.86 ;
      RECT 0.88 2.86 4.64 3.02 ;
      RECT 5.2 2.86 8.96 3.02 ;
      RECT 12.16 2.86 13.52 3.02 ;
      RECT 17.44 2.86 19.52 3.02 ;
      RECT 22.72 2.86 23.905 3.02 ;
      RECT 24.64 2.86 25.76 3.02 ;
      RECT 0.88 3.02 1.04 3.07 ;
      RECT 1.6 3.02 1.76 3.07 ;
      RECT 2.32 3.02 2.48 3.07 ;
      RECT 3.04 3.02 3.2 3.07 ;
      RECT 3.76 3.02 3.92 3.07 ;
      RECT 4.48 3.02 4.64 3.07 ;
      RECT 5.2 3.02 5.36 3.07 ;
      RECT 5.92 3.02 6.08 3.07 ;
      RECT 6.64 3.02 6.8 3.07 ;
      RECT 7.36 3.02 7.52 3.07 ;
      RECT 8.08 3.02 8.24 3.07 ;
      RECT 8.8 3.02 8.96 3.07 ;
      RECT 12.16 3.02 12.32 3.07 ;
      RECT 13.36 3.02 13.52 3.07 ;
      RECT 17.44 3.02 17.6 3.07 ;
      RECT 18.16 3.02 18.32 3.07 ;
      RECT 18.88 3.02 19.04 3.07 ;
      RECT 19.36 3.02 19.52 3.28 ;
      RECT 22.72 3.02 22.88 3.28 ;
      RECT 23.615 3.02 23.905 3.045 ;
      RECT 24.88 3.02 25.04 3.07 ;
      RECT 25.6 3.02 25.76 3.07 ;
      RECT 10.48 3.045 10.64 3.07 ;
      RECT 0.095 3.255 0.385 3.465 ;
      RECT 1.055 3.255 1.345 3.465 ;
      RECT 2.495 3.255 2.785 3.465 ;
      RECT 3.935 3.255 4.225 3.465 ;
      RECT 14.495 3.255 14.785 3.28 ;
      RECT 21.695 3.255 21.985 3.28 ;
      RECT 23.135 3.255 23.425 3.28 ;
      RECT 24.095 3.255 24.385 3.28 ;
      RECT 14.495 3.28 16.64 3.44 ;
      RECT 19.36 3.28 20.24 3.44 ;
      RECT 21.04 3.28 21.985 3.44 ;
      RECT 22.48 3.28 22.88 3.44 ;
      RECT 23.135 3.28 24.385 3.44 ;
      RECT 24.64 3.28 26.24 3.44 ;
      RECT 14.495 3.44 14.785 3.465 ;
      RECT 16 3.44 16.16 3.68 ;
      RECT 20.08 3.44 20.24 4.12 ;
      RECT 21.04 3.44 21.2 3.97 ;
      RECT 21.695 3.44 21.985 3.465 ;
      RECT 22.48 3.44 22.64 3.68 ;
      RECT 23.135 3.44 23.425 3.465 ;
      RECT 23.92 3.44 24.385 3.465 ;
      RECT 24.64 3.44 24.8 4.06 ;
      RECT 25.84 3.44 26 3.89 ;
      RECT 1.12 3.465 1.345 3.53 ;
      RECT 2.56 3.465 2.785 3.53 ;
      RECT 4 3.465 4.225 3.53 ;
      RECT 23.92 3.465 24.08 4.06 ;
      RECT 0.625 3.53 0.785 4.095 ;
      RECT 1.12 3.53 1.4 3.86 ;
      RECT 1.96 3.53 2.12 4.095 ;
      RECT 2.56 3.53 2.84 3.86 ;
      RECT 3.4 3.53 3.56 4.095 ;
      RECT 4 3.53 4.28 3.86 ;
      RECT 4.84 3.53 5 4.095 ;
      RECT 6.28 3.53 6.44 4.095 ;
      RECT 7.72 3.53 7.88 4.095 ;
      RECT 9.055 3.53 9.215 4.095 ;
      RECT 10.655 3.675 10.945 3.68 ;
      RECT 13.535 3.675 13.825 3.7 ;
      RECT 10.655 3.68 10.98 3.885 ;
      RECT 16 3.68 16.175 4.02 ;
      RECT 22.48 3.68 22.655 4.02 ;
      RECT 11.68 3.7 13.825 3.86 ;
      RECT 1.24 3.86 1.4 4.47 ;
      RECT 2.68 3.86 2.84 4.47 ;
      RECT 4.12 3.86 4.28 4.47 ;
      RECT 11.68 3.86 11.98 4.39 ;
      RECT 13.535 3.86 13.825 3.885 ;
      RECT 10.66 3.885 10.98 4.045 ;
      RECT 25.84 3.89 26.015 4.28 ;
      RECT 21.04 3.97 21.34 4.39 ;
      RECT 16.015 4.02 16.175 4.44 ;
      RECT 22.495 4.02 22.655 4.44 ;
      RECT 10.82 4.045 10.98 4.095 ;
      RECT 23.905 4.06 24.08 4.44 ;
      RECT 24.52 4.06 24.8 4.095 ;
      RECT 0.575 4.095 0.865 4.305 ;
      RECT 1.96 4.095 2.305 4.305 ;
      RECT 3.4 4.095 3.745 4.305 ;
      RECT 4.84 4.095 5.185 4.305 ;
      RECT 6.28 4.095 6.625 4.305 ;
      RECT 7.72 4.095 8.065 4.305 ;
      RECT 9.055 4.095 9.505 4.12 ;
      RECT 10.82 4.095 11.425 4.305 ;
      RECT 13.055 4.095 13.345 4.12 ;
      RECT 14.495 4.095 14.785 4.12 ;
      RECT 24.52 4.095 24.865 4.305 ;
      RECT 9.04 4.12 9.505 4.28 ;
      RECT 13.055 4.12 14.24 4.28 ;
      RECT 14.495 4.12 14.975 4.305 ;
      RECT 20.08 4.12 20.34 4.44 ;
      RECT 9.055 4.28 9.505 4.305 ;
      RECT 13.055 4.28 13.345 4.305 ;
      RECT 14.05 4.28 14.24 4.44 ;
      RECT 25.855 4.28 26.015 4.49 ;
      RECT 0.625 4.305 0.785 4.47 ;
      RECT 1.96 4.305 2.12 4.47 ;
      RECT 3.4 4.305 3.56 4.47 ;
      RECT 4.84 4.305 5 4.47 ;
      RECT 6.28 4.305 6.44 4.47 ;
      RECT 7.72 4.305 7.88 4.47 ;
      RECT 9.055 4.305 9.215 4.47 ;
      RECT 10.82 4.305 10.98 4.44 ;
      RECT 14.655 4.305 14.975 4.44 ;
      RECT 24.52 4.305 24.84 4.465 ;
      RECT 14.05 4.44 14.21 4.54 ;
      RECT 14.815 4.44 14.975 4.48 ;
      RECT 20.18 4.44 20.34 4.54 ;
      RECT 23.905 4.44 24.065 4.48 ;
      RECT 24.52 4.465 24.68 4.48 ;
    LAYER Via1 ;
      RECT 0.145 0.745 0.335 0.935 ;
      RECT 1.105 0.745 1.295 0.935 ;
      RECT 2.545 0.745 2.735 0.935 ;
      RECT 3.985 0.745 4.175 0.935 ;
      RECT 12.145 0.745 12.335 0.935 ;
      RECT 16.465 0.745 16.655 0.935 ;
      RECT 18.385 0.745 18.575 0.935 ;
      RECT 23.185 0.745 23.375 0.935 ;
      RECT 24.625 0.745 24.815 0.935 ;
      RECT 25.585 0.745 25.775 0.935 ;
      RECT 0.625 1.165 0.815 1.355 ;
      RECT 2.065 1.165 2.255 1.355 ;
      RECT 3.505 1.165 3.695 1.355 ;
      RECT 4.945 1.165 5.135 1.355 ;
      RECT 6.385 1.165 6.575 1.355 ;
      RECT 7.825 1.165 8.015 1.355 ;
      RECT 9.265 1.165 9.455 1.355 ;
      RECT 11.185 1.165 11.375 1.355 ;
      RECT 14.545 1.165 14.735 1.355 ;
      RECT 23.665 1.165 23.855 1.355 ;
      RECT 21.745 1.585 21.935 1.775 ;
      RECT 8.305 2.005 8.495 2.195 ;
      RECT 9.265 2.005 9.455 2.195 ;
      RECT 17.905 2.005 18.095 2.195 ;
      RECT 9.745 2.425 9.935 2.615 ;
      RECT 22.225 2.425 22.415 2.615 ;
      RECT 23.185 2.425 23.375 2.615 ;
      RECT 24.625 2.425 24.815 2.615 ;
      RECT 25.105 2.425 25.295 2.615 ;
      RECT 10.705 2.845 10.895 3.035 ;
      RECT 15.985 2.845 16.175 3.035 ;
      RECT 23.665 2.845 23.855 3.035 ;
      RECT 0.145 3.265 0.335 3.455 ;
      RECT 1.105 3.265 1.295 3.455 ;
      RECT 2.545 3.265 2.735 3.455 ;
      RECT 3.985 3.265 4.175 3.455 ;
      RECT 14.545 3.265 14.735 3.455 ;
      RECT 21.745 3.265 21.935 3.455 ;
      RECT 23.185 3.265 23.375 3.455 ;
      RECT 24.145 3.265 24.335 3.455 ;
      RECT 10.705 3.685 10.895 3.875 ;
      RECT 13.585 3.685 13.775 3.875 ;
      RECT 25.105 3.685 25.295 3.875 ;
      RECT 0.625 4.105 0.815 4.295 ;
      RECT 2.065 4.105 2.255 4.295 ;
      RECT 3.505 4.105 3.695 4.295 ;
      RECT 4.945 4.105 5.135 4.295 ;
      RECT 6.385 4.105 6.575 4.295 ;
      RECT 7.825 4.105 8.015 4.295 ;
      RECT 9.265 4.105 9.455 4.295 ;
      RECT 11.185 4.105 11.375 4.295 ;
      RECT 13.105 4.105 13.295 4.295 ;
      RECT 14.545 4.105 14.735 4.295 ;
      RECT 16.945 4.105 17.135 4.295 ;
      RECT 18.385 4.105 18.575 4.295 ;
      RECT 24.625 4.105 24.815 4.295 ;
    LAYER Metal2 ;
      RECT 0.14 0.695 0.34 0.74 ;
      RECT 0.14 0.74 12.385 0.94 ;
      RECT 23.135 0.74 25.825 0.94 ;
      RECT 0.14 0.94 0.34 0.985 ;
      RECT 10.7 0.94 10.9 2 ;
      RECT 0.575 1.16 9.505 1.36 ;
      RECT 17.9 1.58 21.985 1.78 ;
      RECT 17.9 1.78 18.1 2 ;
      RECT 8.255 2 9.505 2.2 ;
      RECT 10.7 2 18.145 2.2 ;
      RECT 9.26 2.2 9.46 3.68 ;
      RECT 25.1 2.375 25.3 3.26 ;
      RECT 9.695 2.42 14.74 2.62 ;
      RECT 23.66 2.42 24.865 2.62 ;
      RECT 14.54 2.62 14.74 2.84 ;
      RECT 23.66 2.62 23.86 3.085 ;
      RECT 10.655 2.84 14.26 3.04 ;
      RECT 14.54 2.84 15.22 3.04 ;
      RECT 14.06 3.04 14.26 3.26 ;
      RECT 15.02 3.04 15.22 3.68 ;
      RECT 0.14 3.215 0.34 3.26 ;
      RECT 0.14 3.26 4.225 3.46 ;
      RECT 14.06 3.26 14.785 3.46 ;
      RECT 21.695 3.26 23.425 3.46 ;
      RECT 24.095 3.26 25.3 3.46 ;
      RECT 0.14 3.46 0.34 3.505 ;
      RECT 13.58 3.635 13.78 4.1 ;
      RECT 9.26 3.68 10.945 3.88 ;
      RECT 15.02 3.68 19.06 3.88 ;
      RECT 18.86 3.88 19.06 4.1 ;
      RECT 0.575 4.1 9.505 4.3 ;
      RECT 11.135 4.1 13.345 4.3 ;
      RECT 13.58 4.1 14.785 4.3 ;
      RECT 18.86 4.1 24.865 4.3 ;
  END
END HLATN_X1
END LIBRARY
