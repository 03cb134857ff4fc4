VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO HLATN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN HLATN_X1 0 0 ;
  SIZE 24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.16 0.55 3.32 0.76 ;
        RECT 22.1 0.6 22.26 1.02 ;
        RECT 2.8 0.76 3.32 0.92 ;
        RECT 2.8 0.92 2.96 1.18 ;
        RECT 3.16 0.92 3.32 1.15 ;
        RECT 21.94 1.02 22.26 1.18 ;
        RECT 2.08 1.18 2.96 1.34 ;
        RECT 20.56 1.18 22.26 1.34 ;
        RECT 2.08 1.34 2.24 2.415 ;
        RECT 20.56 1.34 20.72 2.835 ;
        RECT 2.015 2.415 2.305 2.625 ;
        RECT 2.08 2.625 2.24 3.28 ;
        RECT 20.255 2.835 20.72 3.045 ;
        RECT 20.56 3.045 20.72 3.68 ;
        RECT 1.36 3.28 2.24 3.44 ;
        RECT 1.36 3.44 1.52 3.89 ;
        RECT 20.56 3.68 20.86 4.02 ;
        RECT 1.24 3.89 1.52 4.28 ;
        RECT 20.7 4.02 20.86 4.44 ;
        RECT 1.24 4.28 1.4 4.49 ;
      LAYER Metal2 ;
        RECT 2.06 2.375 2.26 2.84 ;
        RECT 2.06 2.84 3.22 3.04 ;
        RECT 17.9 2.84 20.545 3.04 ;
        RECT 3.02 3.04 3.22 4.1 ;
        RECT 17.9 3.04 18.1 3.26 ;
        RECT 15.02 3.26 18.1 3.46 ;
        RECT 15.02 3.46 15.22 3.68 ;
        RECT 5.42 3.68 15.22 3.88 ;
        RECT 5.42 3.88 5.62 4.1 ;
        RECT 3.02 4.1 5.62 4.3 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 1.55 2.96 1.6 ;
        RECT 3.52 1.55 3.68 1.6 ;
        RECT 4.72 1.55 4.88 2.835 ;
        RECT 21.76 1.55 21.92 1.575 ;
        RECT 22.96 1.55 23.12 1.6 ;
        RECT 21.695 1.575 21.985 1.6 ;
        RECT 2.56 1.6 3.68 1.76 ;
        RECT 21.695 1.6 23.12 1.76 ;
        RECT 2.8 1.76 2.96 2.86 ;
        RECT 3.52 1.76 3.68 1.81 ;
        RECT 21.695 1.76 21.985 1.785 ;
        RECT 22.96 1.76 23.12 1.81 ;
        RECT 21.76 1.785 21.92 2.86 ;
        RECT 7.775 2.415 8.065 2.44 ;
        RECT 12.575 2.415 12.865 2.44 ;
        RECT 7.775 2.44 12.865 2.6 ;
        RECT 7.775 2.6 8.065 2.625 ;
        RECT 12.575 2.6 12.865 2.625 ;
        RECT 22.96 2.81 23.12 2.86 ;
        RECT 3.455 2.835 3.745 2.86 ;
        RECT 4.72 2.835 5.185 3.045 ;
        RECT 2.8 2.86 3.745 3.02 ;
        RECT 21.76 2.86 23.12 3.02 ;
        RECT 2.8 3.02 2.96 3.07 ;
        RECT 3.455 3.02 3.745 3.045 ;
        RECT 21.76 3.02 21.92 3.07 ;
        RECT 22.96 3.02 23.12 3.07 ;
        RECT 4.72 3.045 4.88 3.07 ;
      LAYER Metal2 ;
        RECT 12.62 1.58 14.74 1.78 ;
        RECT 17.9 1.58 21.985 1.78 ;
        RECT 12.62 1.78 12.82 2.665 ;
        RECT 14.54 1.78 14.74 2 ;
        RECT 17.9 1.78 18.1 2 ;
        RECT 14.54 2 18.1 2.2 ;
        RECT 4.94 2.42 8.065 2.62 ;
        RECT 4.94 2.62 5.14 2.84 ;
        RECT 3.455 2.84 5.185 3.04 ;
    END
  END G
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.985 0.55 16.145 0.76 ;
        RECT 15.985 0.76 16.16 1.18 ;
        RECT 15.76 1.18 16.16 1.34 ;
        RECT 15.76 1.34 15.92 3.255 ;
        RECT 15.76 3.255 16.225 3.44 ;
        RECT 15.935 3.44 16.225 3.465 ;
        RECT 15.985 3.465 16.16 3.86 ;
        RECT 15.985 3.86 16.145 4.47 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.48 3.53 7.64 4.82 ;
        RECT 8.92 3.53 9.08 4.82 ;
        RECT 14.68 3.53 14.84 4.82 ;
        RECT 22.705 3.84 22.865 4.82 ;
        RECT 16.6 4.22 16.76 4.82 ;
        RECT 5.08 4.28 5.24 4.82 ;
        RECT 18.88 4.28 19.04 4.82 ;
        RECT 0 4.82 24 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24 0.22 ;
        RECT 5.08 0.22 5.24 0.76 ;
        RECT 7.48 0.22 7.64 1.15 ;
        RECT 8.92 0.22 9.08 1.15 ;
        RECT 14.68 0.22 14.84 1.15 ;
        RECT 16.6 0.22 16.76 0.82 ;
        RECT 18.88 0.22 19.04 0.76 ;
        RECT 22.705 0.22 22.865 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.78 0.5 5.94 0.6 ;
      RECT 17.96 0.5 18.12 0.6 ;
      RECT 20.2 0.5 20.36 0.6 ;
      RECT 3.775 0.55 3.935 0.735 ;
      RECT 6.865 0.55 7.025 0.76 ;
      RECT 8.2 0.55 8.36 0.76 ;
      RECT 9.64 0.55 9.8 0.735 ;
      RECT 10.36 0.55 10.52 0.76 ;
      RECT 11.08 0.55 11.24 0.735 ;
      RECT 11.8 0.55 11.96 0.76 ;
      RECT 12.52 0.55 12.68 0.735 ;
      RECT 13.24 0.55 13.4 0.76 ;
      RECT 13.96 0.55 14.12 0.735 ;
      RECT 15.295 0.55 15.455 0.735 ;
      RECT 1.345 0.56 1.505 0.6 ;
      RECT 2.2 0.56 2.36 0.575 ;
      RECT 17.215 0.56 17.375 0.6 ;
      RECT 21.4 0.56 21.56 0.575 ;
      RECT 2.04 0.575 2.36 0.735 ;
      RECT 21.24 0.575 21.56 0.735 ;
      RECT 1.345 0.6 1.52 0.76 ;
      RECT 4.465 0.6 4.625 1.02 ;
      RECT 5.78 0.6 6.08 0.92 ;
      RECT 17.055 0.6 17.375 0.76 ;
      RECT 17.92 0.6 18.12 0.92 ;
      RECT 20.04 0.6 20.36 0.76 ;
      RECT 23.215 0.6 23.375 1.02 ;
      RECT 0.575 0.735 0.865 0.76 ;
      RECT 2.015 0.735 2.36 0.945 ;
      RECT 3.775 0.735 4.225 0.76 ;
      RECT 6.335 0.735 6.625 0.945 ;
      RECT 9.64 0.735 9.985 0.945 ;
      RECT 11.08 0.735 11.425 0.945 ;
      RECT 12.52 0.735 12.865 0.945 ;
      RECT 13.96 0.735 14.305 0.945 ;
      RECT 15.295 0.735 15.745 0.76 ;
      RECT 18.335 0.735 18.625 0.945 ;
      RECT 21.215 0.735 21.56 0.945 ;
      RECT 0.4 0.76 0.865 0.945 ;
      RECT 1.12 0.76 1.52 0.92 ;
      RECT 3.76 0.76 4.225 0.92 ;
      RECT 6.865 0.76 7.04 1.155 ;
      RECT 8.2 0.76 8.48 1.15 ;
      RECT 10.24 0.76 10.52 1.15 ;
      RECT 11.68 0.76 11.96 1.15 ;
      RECT 13.12 0.76 13.4 1.15 ;
      RECT 15.28 0.76 15.745 0.92 ;
      RECT 16.96 0.76 17.375 0.92 ;
      RECT 19.84 0.76 20.36 0.92 ;
      RECT 1.12 0.92 1.28 2.415 ;
      RECT 3.775 0.92 4.225 0.945 ;
      RECT 5.92 0.92 6.08 3.7 ;
      RECT 15.295 0.92 15.745 0.945 ;
      RECT 16.96 0.92 17.12 1.18 ;
      RECT 17.92 0.92 18.08 2.86 ;
      RECT 19.84 0.92 20 4.095 ;
      RECT 0.4 0.945 0.56 3.28 ;
      RECT 3.775 0.945 3.935 1.15 ;
      RECT 6.4 0.945 6.56 1.6 ;
      RECT 9.64 0.945 9.8 1.15 ;
      RECT 11.08 0.945 11.24 1.15 ;
      RECT 12.52 0.945 12.68 1.15 ;
      RECT 13.96 0.945 14.12 1.15 ;
      RECT 15.295 0.945 15.455 1.15 ;
      RECT 18.4 0.945 18.56 1.6 ;
      RECT 4.465 1.02 4.64 1.18 ;
      RECT 23.2 1.02 23.375 1.18 ;
      RECT 8.255 1.15 8.48 1.155 ;
      RECT 10.24 1.15 10.465 1.155 ;
      RECT 11.68 1.15 11.905 1.155 ;
      RECT 13.12 1.15 13.345 1.155 ;
      RECT 6.815 1.155 7.105 1.365 ;
      RECT 8.255 1.155 8.545 1.365 ;
      RECT 10.175 1.155 10.465 1.365 ;
      RECT 11.615 1.155 11.905 1.365 ;
      RECT 13.055 1.155 13.345 1.365 ;
      RECT 17.375 1.155 17.665 1.365 ;
      RECT 4.24 1.18 4.64 1.34 ;
      RECT 16.48 1.18 17.12 1.34 ;
      RECT 23.2 1.18 23.6 1.34 ;
      RECT 4.24 1.34 4.4 1.575 ;
      RECT 16.48 1.34 16.64 1.55 ;
      RECT 23.44 1.34 23.6 3.28 ;
      RECT 17.44 1.365 17.6 1.6 ;
      RECT 1.6 1.55 1.76 1.575 ;
      RECT 5.44 1.55 5.6 3.255 ;
      RECT 7.12 1.55 7.28 1.6 ;
      RECT 7.84 1.55 8 1.6 ;
      RECT 8.56 1.55 8.72 1.6 ;
      RECT 9.28 1.55 9.44 1.6 ;
      RECT 10 1.55 10.16 1.6 ;
      RECT 10.72 1.55 10.88 1.6 ;
      RECT 11.44 1.55 11.6 1.6 ;
      RECT 12.16 1.55 12.32 1.6 ;
      RECT 12.88 1.55 13.04 1.6 ;
      RECT 13.6 1.55 13.76 1.6 ;
      RECT 14.32 1.55 14.48 1.6 ;
      RECT 15.04 1.55 15.2 1.6 ;
      RECT 16.24 1.55 16.64 1.76 ;
      RECT 16.96 1.55 17.12 1.6 ;
      RECT 19.36 1.55 19.52 1.6 ;
      RECT 21.04 1.55 21.2 2.86 ;
      RECT 1.535 1.575 1.825 1.785 ;
      RECT 3.935 1.575 4.4 1.785 ;
      RECT 6.4 1.6 9.68 1.76 ;
      RECT 10 1.6 13.76 1.76 ;
      RECT 14.32 1.6 15.2 1.76 ;
      RECT 16.96 1.6 17.6 1.76 ;
      RECT 18.4 1.6 19.52 1.76 ;
      RECT 7.12 1.76 7.28 2.86 ;
      RECT 7.84 1.76 8 1.81 ;
      RECT 8.56 1.76 8.72 1.81 ;
      RECT 9.28 1.76 9.68 1.81 ;
      RECT 10 1.76 10.16 1.81 ;
      RECT 10.72 1.76 10.88 1.81 ;
      RECT 11.44 1.76 11.6 1.81 ;
      RECT 12.16 1.76 12.32 1.81 ;
      RECT 12.88 1.76 13.04 1.81 ;
      RECT 13.6 1.76 13.76 2.835 ;
      RECT 14.32 1.76 14.48 2.415 ;
      RECT 15.04 1.76 15.2 1.81 ;
      RECT 16.24 1.76 16.4 2.86 ;
      RECT 16.96 1.76 17.12 3.07 ;
      RECT 18.4 1.76 18.56 2.86 ;
      RECT 19.36 1.76 19.52 1.81 ;
      RECT 1.6 1.785 1.76 2.86 ;
      RECT 4.24 1.785 4.4 3.28 ;
      RECT 9.52 1.81 9.68 2.02 ;
      RECT 9.52 2.02 13.28 2.18 ;
      RECT 13.12 2.18 13.28 2.415 ;
      RECT 1.055 2.415 1.345 2.625 ;
      RECT 13.055 2.415 13.345 2.625 ;
      RECT 14.015 2.415 14.48 2.625 ;
      RECT 14.32 2.625 14.48 2.86 ;
      RECT 0.88 2.81 1.04 2.86 ;
      RECT 7.84 2.81 8 2.86 ;
      RECT 8.56 2.81 8.72 2.86 ;
      RECT 9.28 2.81 9.44 2.86 ;
      RECT 10 2.81 10.16 2.86 ;
      RECT 10.72 2.81 10.88 2.86 ;
      RECT 11.44 2.81 11.6 2.86 ;
      RECT 12.16 2.81 12.32 2.86 ;
      RECT 12.88 2.81 13.04 2.86 ;
      RECT 15.04 2.81 15.2 2.86 ;
      RECT 19.36 2.81 19.52 2.86 ;
      RECT 13.535 2.835 13.825 2.86 ;
      RECT 17.375 2.835 17.665 2.86 ;
      RECT 0.88 2.86 1.76 3.02 ;
      RECT 7.12 2.86 9.44 3.02 ;
      RECT 10 2.86 13.825 3.02 ;
      RECT 14.32 2.86 15.2 3.02 ;
      RECT 16.24 2.86 16.64 3.07 ;
      RECT 17.375 2.86 18.08 3.02 ;
      RECT 18.4 2.86 19.52 3.02 ;
      RECT 21.04 2.86 21.44 3.07 ;
      RECT 0.88 3.02 1.04 3.07 ;
      RECT 1.6 3.02 1.76 3.07 ;
      RECT 7.12 3.02 7.28 3.07 ;
      RECT 7.84 3.02 8 3.07 ;
      RECT 8.56 3.02 8.72 3.07 ;
      RECT 9.28 3.02 9.44 3.07 ;
      RECT 10 3.02 10.16 3.07 ;
      RECT 10.72 3.02 10.88 3.07 ;
      RECT 11.44 3.02 11.6 3.07 ;
      RECT 12.16 3.02 12.32 3.07 ;
      RECT 12.88 3.02 13.04 3.07 ;
      RECT 13.535 3.02 13.825 3.045 ;
      RECT 14.32 3.02 14.48 3.07 ;
      RECT 15.04 3.02 15.2 3.07 ;
      RECT 17.375 3.02 17.665 3.045 ;
      RECT 17.92 3.02 18.08 3.7 ;
      RECT 18.4 3.02 18.56 3.07 ;
      RECT 19.36 3.02 19.52 3.07 ;
      RECT 13.6 3.045 13.76 3.07 ;
      RECT 16.48 3.07 16.64 3.28 ;
      RECT 21.28 3.07 21.44 3.28 ;
      RECT 2.495 3.255 2.785 3.28 ;
      RECT 5.375 3.255 5.665 3.465 ;
      RECT 10.175 3.255 10.465 3.465 ;
      RECT 11.615 3.255 11.905 3.465 ;
      RECT 13.055 3.255 13.345 3.465 ;
      RECT 0.4 3.28 0.8 3.44 ;
      RECT 2.495 3.28 3.2 3.44 ;
      RECT 4.24 3.28 4.64 3.44 ;
      RECT 16.48 3.28 17.36 3.44 ;
      RECT 21.28 3.28 23.6 3.44 ;
      RECT 0.64 3.44 0.8 3.89 ;
      RECT 2.495 3.44 2.785 3.465 ;
      RECT 3.04 3.44 3.2 3.7 ;
      RECT 4.48 3.44 4.64 3.68 ;
      RECT 17.2 3.44 17.36 4.06 ;
      RECT 23.2 3.44 23.36 3.68 ;
      RECT 10.24 3.465 10.465 3.53 ;
      RECT 11.68 3.465 11.905 3.53 ;
      RECT 13.12 3.465 13.345 3.53 ;
      RECT 6.865 3.53 7.025 4.095 ;
      RECT 8.2 3.53 8.36 4.095 ;
      RECT 9.64 3.53 9.8 4.095 ;
      RECT 10.24 3.53 10.52 3.86 ;
      RECT 11.08 3.53 11.24 4.095 ;
      RECT 11.68 3.53 11.96 3.86 ;
      RECT 12.52 3.53 12.68 4.095 ;
      RECT 13.12 3.53 13.4 3.86 ;
      RECT 13.96 3.53 14.12 4.095 ;
      RECT 15.295 3.53 15.455 4.095 ;
      RECT 3.935 3.675 4.225 3.7 ;
      RECT 4.895 3.675 5.185 3.7 ;
      RECT 19.295 3.675 19.585 3.7 ;
      RECT 21.215 3.675 21.505 3.885 ;
      RECT 4.465 3.68 4.64 4.02 ;
      RECT 23.2 3.68 23.375 4.02 ;
      RECT 3.04 3.7 4.225 3.86 ;
      RECT 4.895 3.7 6.08 3.86 ;
      RECT 17.92 3.7 19.585 3.86 ;
      RECT 3.04 3.86 3.2 4.06 ;
      RECT 3.935 3.86 4.225 3.885 ;
      RECT 4.895 3.86 5.185 3.885 ;
      RECT 5.68 3.86 5.84 4.12 ;
      RECT 10.36 3.86 10.52 4.47 ;
      RECT 11.8 3.86 11.96 4.47 ;
      RECT 13.24 3.86 13.4 4.47 ;
      RECT 17.92 3.86 18.08 4.12 ;
      RECT 19.295 3.86 19.585 3.885 ;
      RECT 21.28 3.885 21.505 4.06 ;
      RECT 0.625 3.89 0.8 4.095 ;
      RECT 4.465 4.02 4.625 4.44 ;
      RECT 23.215 4.02 23.375 4.44 ;
      RECT 3.04 4.06 3.215 4.44 ;
      RECT 17.2 4.06 17.375 4.44 ;
      RECT 21.28 4.06 21.56 4.44 ;
      RECT 0.575 4.095 0.865 4.305 ;
      RECT 2.015 4.095 2.36 4.305 ;
      RECT 6.815 4.095 7.105 4.305 ;
      RECT 8.2 4.095 8.545 4.305 ;
      RECT 9.64 4.095 9.985 4.305 ;
      RECT 11.08 4.095 11.425 4.305 ;
      RECT 12.52 4.095 12.865 4.305 ;
      RECT 13.96 4.095 14.305 4.305 ;
      RECT 15.295 4.095 15.745 4.12 ;
      RECT 19.775 4.095 20.065 4.12 ;
      RECT 22.015 4.095 22.465 4.12 ;
      RECT 5.68 4.12 5.94 4.44 ;
      RECT 15.28 4.12 15.745 4.28 ;
      RECT 17.92 4.12 18.12 4.44 ;
      RECT 19.7 4.12 20.065 4.305 ;
      RECT 22 4.12 22.465 4.305 ;
      RECT 15.295 4.28 15.745 4.305 ;
      RECT 0.625 4.305 0.785 4.49 ;
      RECT 2.04 4.305 2.36 4.465 ;
      RECT 6.865 4.305 7.025 4.47 ;
      RECT 8.2 4.305 8.36 4.47 ;
      RECT 9.64 4.305 9.8 4.47 ;
      RECT 11.08 4.305 11.24 4.47 ;
      RECT 12.52 4.305 12.68 4.47 ;
      RECT 13.96 4.305 14.12 4.47 ;
      RECT 15.295 4.305 15.455 4.47 ;
      RECT 19.7 4.305 20.02 4.465 ;
      RECT 22 4.305 22.335 4.44 ;
      RECT 3.055 4.44 3.215 4.48 ;
      RECT 5.78 4.44 5.94 4.54 ;
      RECT 17.215 4.44 17.375 4.48 ;
      RECT 17.96 4.44 18.12 4.54 ;
      RECT 21.4 4.44 21.56 4.48 ;
      RECT 22.015 4.44 22.335 4.465 ;
      RECT 2.2 4.465 2.36 4.48 ;
      RECT 19.7 4.465 19.86 4.54 ;
      RECT 22.015 4.465 22.175 4.48 ;
    LAYER Metal2 ;
      RECT 0.575 0.74 6.625 0.94 ;
      RECT 8.3 0.74 15.745 0.94 ;
      RECT 15.98 0.74 18.625 0.94 ;
      RECT 21.215 0.74 22.42 0.94 ;
      RECT 8.3 0.94 8.5 1.16 ;
      RECT 15.98 0.94 16.18 1.16 ;
      RECT 17.42 0.94 17.62 1.405 ;
      RECT 22.22 0.94 22.42 2 ;
      RECT 6.815 1.16 8.545 1.36 ;
      RECT 10.175 1.16 16.18 1.36 ;
      RECT 11.18 1.36 11.38 3.26 ;
      RECT 1.535 1.58 4.225 1.78 ;
      RECT 13.1 2 14.26 2.2 ;
      RECT 21.26 2 22.42 2.2 ;
      RECT 13.1 2.2 13.3 2.665 ;
      RECT 14.06 2.2 14.26 2.665 ;
      RECT 21.26 2.2 21.46 3.68 ;
      RECT 1.1 2.375 1.3 3.26 ;
      RECT 13.58 2.795 13.78 3.26 ;
      RECT 14.54 2.84 17.665 3.04 ;
      RECT 14.54 3.04 14.74 3.26 ;
      RECT 1.1 3.26 2.785 3.46 ;
      RECT 5.375 3.26 13.345 3.46 ;
      RECT 13.58 3.26 14.74 3.46 ;
      RECT 3.935 3.68 5.185 3.88 ;
      RECT 19.295 3.68 21.505 3.88 ;
      RECT 0.575 4.1 2.305 4.3 ;
      RECT 6.815 4.1 15.745 4.3 ;
      RECT 19.775 4.1 22.465 4.3 ;
  END
END HLATN_X1
END LIBRARY
