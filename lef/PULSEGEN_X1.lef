VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PULSEGEN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PULSEGEN_X1 0 0 ;
  SIZE 24.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.96 1.55 11.12 1.6 ;
        RECT 22.24 1.55 22.4 2.02 ;
        RECT 10.72 1.6 11.12 1.81 ;
        RECT 10.72 1.81 10.88 2.415 ;
        RECT 21.695 1.995 21.985 2.02 ;
        RECT 21.695 2.02 22.4 2.18 ;
        RECT 21.695 2.18 21.985 2.205 ;
        RECT 22.24 2.18 22.4 3.07 ;
        RECT 10.655 2.415 10.945 2.625 ;
      LAYER Metal2 ;
        RECT 13.58 2 21.985 2.2 ;
        RECT 13.58 2.2 13.78 2.42 ;
        RECT 10.655 2.42 13.78 2.62 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.1948 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13 0.55 13.16 0.735 ;
        RECT 14.44 0.55 14.6 0.735 ;
        RECT 13 0.735 13.345 0.945 ;
        RECT 14.44 0.735 14.785 0.76 ;
        RECT 14.44 0.76 14.96 0.945 ;
        RECT 13 0.945 13.16 1.15 ;
        RECT 14.44 0.945 14.6 1.15 ;
        RECT 14.8 0.945 14.96 1.18 ;
        RECT 14.8 1.18 15.44 1.34 ;
        RECT 15.28 1.34 15.44 3.28 ;
        RECT 14.495 3.255 14.785 3.28 ;
        RECT 14.495 3.28 15.44 3.44 ;
        RECT 14.495 3.44 14.785 3.465 ;
        RECT 14.495 3.465 14.72 3.53 ;
        RECT 13 3.53 13.16 3.675 ;
        RECT 14.44 3.53 14.72 3.675 ;
        RECT 13 3.675 13.345 3.885 ;
        RECT 14.44 3.675 14.785 3.885 ;
        RECT 13 3.885 13.16 4.47 ;
        RECT 14.44 3.885 14.6 4.47 ;
      LAYER Metal2 ;
        RECT 13.055 0.74 14.785 0.94 ;
        RECT 13.055 3.68 14.785 3.88 ;
    END
  END P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.24 3.53 1.4 4.82 ;
        RECT 2.68 3.53 2.84 4.82 ;
        RECT 4.12 3.53 4.28 4.82 ;
        RECT 13.72 3.53 13.88 4.82 ;
        RECT 23.185 3.53 23.345 4.82 ;
        RECT 15.27 3.81 15.43 4.82 ;
        RECT 18.76 3.84 18.92 4.82 ;
        RECT 21.64 3.84 21.8 4.82 ;
        RECT 12.36 4.28 12.52 4.82 ;
        RECT 0 4.82 24.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.48 0.22 ;
        RECT 1.24 0.22 1.4 1.15 ;
        RECT 2.68 0.22 2.84 1.15 ;
        RECT 4.12 0.22 4.28 1.15 ;
        RECT 12.36 0.22 12.52 0.76 ;
        RECT 13.72 0.22 13.88 1.15 ;
        RECT 15.28 0.22 15.44 0.76 ;
        RECT 18.76 0.22 18.92 0.82 ;
        RECT 20.68 0.22 20.84 0.76 ;
        RECT 22.84 0.22 23 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 11.44 0.5 11.6 2.86 ;
      RECT 16.1 0.5 16.26 0.6 ;
      RECT 21.295 0.5 21.455 0.6 ;
      RECT 0.625 0.55 0.785 0.735 ;
      RECT 1.96 0.55 2.12 0.735 ;
      RECT 3.4 0.55 3.56 0.735 ;
      RECT 4.84 0.55 5 0.735 ;
      RECT 5.56 0.55 5.72 0.76 ;
      RECT 6.52 0.55 6.68 0.735 ;
      RECT 7.48 0.55 7.64 0.76 ;
      RECT 8.2 0.55 8.36 0.735 ;
      RECT 8.92 0.55 9.08 0.76 ;
      RECT 9.535 0.55 9.695 0.76 ;
      RECT 23.695 0.55 23.855 0.735 ;
      RECT 19.72 0.56 19.88 0.6 ;
      RECT 10.62 0.6 10.78 0.995 ;
      RECT 16.1 0.6 16.42 0.76 ;
      RECT 18.145 0.6 18.305 0.76 ;
      RECT 19.72 0.6 20 0.98 ;
      RECT 21.28 0.6 21.455 0.92 ;
      RECT 21.985 0.6 22.145 1.02 ;
      RECT 0.575 0.735 0.865 0.945 ;
      RECT 1.96 0.735 2.305 0.945 ;
      RECT 3.4 0.735 3.745 0.945 ;
      RECT 4.84 0.735 5.185 0.945 ;
      RECT 6.335 0.735 6.68 0.945 ;
      RECT 8.2 0.735 8.545 0.945 ;
      RECT 16.895 0.735 17.185 0.76 ;
      RECT 23.615 0.735 23.905 0.76 ;
      RECT 5.56 0.76 6.08 1.15 ;
      RECT 7.36 0.76 7.64 1.15 ;
      RECT 8.8 0.76 9.08 1.15 ;
      RECT 9.52 0.76 9.695 1.18 ;
      RECT 16.1 0.76 16.64 0.92 ;
      RECT 16.895 0.76 18.32 0.92 ;
      RECT 23.615 0.76 24.08 0.945 ;
      RECT 16.48 0.92 16.64 3.255 ;
      RECT 16.895 0.92 17.36 0.945 ;
      RECT 18.145 0.92 18.305 1.2 ;
      RECT 21.28 0.92 21.44 1.155 ;
      RECT 0.625 0.945 0.785 1.15 ;
      RECT 1.96 0.945 2.12 1.15 ;
      RECT 3.4 0.945 3.56 1.15 ;
      RECT 4.84 0.945 5 1.15 ;
      RECT 6.52 0.945 6.68 1.15 ;
      RECT 8.2 0.945 8.36 1.15 ;
      RECT 17.2 0.945 17.36 3.28 ;
      RECT 23.695 0.945 24.08 1.15 ;
      RECT 19.84 0.98 20 3.28 ;
      RECT 10.62 0.995 10.94 1.02 ;
      RECT 10.46 1.02 10.94 1.155 ;
      RECT 21.985 1.02 22.16 1.18 ;
      RECT 5.675 1.15 6.08 1.155 ;
      RECT 7.36 1.15 7.585 1.155 ;
      RECT 8.8 1.15 9.025 1.155 ;
      RECT 23.92 1.15 24.08 3.28 ;
      RECT 5.675 1.155 6.145 1.235 ;
      RECT 7.295 1.155 7.585 1.365 ;
      RECT 8.735 1.155 9.025 1.365 ;
      RECT 10.46 1.155 10.945 1.18 ;
      RECT 19.295 1.155 19.585 1.365 ;
      RECT 20.255 1.155 20.545 1.18 ;
      RECT 21.215 1.155 21.505 1.365 ;
      RECT 9.52 1.18 9.92 1.34 ;
      RECT 10.24 1.18 10.945 1.34 ;
      RECT 20.255 1.18 20.96 1.34 ;
      RECT 21.76 1.18 22.16 1.34 ;
      RECT 5.705 1.235 6.145 1.27 ;
      RECT 5.855 1.27 6.145 1.365 ;
      RECT 9.76 1.34 9.92 2.44 ;
      RECT 10.24 1.34 10.4 1.995 ;
      RECT 10.62 1.34 10.945 1.36 ;
      RECT 20.255 1.34 20.545 1.365 ;
      RECT 20.8 1.34 20.96 1.55 ;
      RECT 21.76 1.34 21.92 1.6 ;
      RECT 10.655 1.36 10.945 1.365 ;
      RECT 19.36 1.365 19.52 1.55 ;
      RECT 0.88 1.55 1.04 1.6 ;
      RECT 1.6 1.55 1.76 1.6 ;
      RECT 2.32 1.55 2.48 1.6 ;
      RECT 3.04 1.55 3.2 1.6 ;
      RECT 3.76 1.55 3.92 1.6 ;
      RECT 4.48 1.55 4.64 1.6 ;
      RECT 5.2 1.55 5.36 1.6 ;
      RECT 5.92 1.55 6.08 1.6 ;
      RECT 7.12 1.55 7.28 1.6 ;
      RECT 7.84 1.55 8 1.6 ;
      RECT 8.56 1.55 8.72 1.6 ;
      RECT 9.28 1.55 9.44 1.6 ;
      RECT 11.92 1.55 12.08 3.255 ;
      RECT 12.64 1.55 12.8 1.6 ;
      RECT 13.36 1.55 13.52 1.575 ;
      RECT 14.08 1.55 14.24 1.6 ;
      RECT 14.8 1.55 14.96 1.6 ;
      RECT 15.76 1.55 15.92 2.835 ;
      RECT 18.4 1.55 18.56 1.6 ;
      RECT 19.12 1.55 19.52 1.6 ;
      RECT 20.32 1.55 20.48 2.835 ;
      RECT 20.8 1.55 21.2 1.6 ;
      RECT 23.44 1.55 23.6 2.86 ;
      RECT 13.055 1.575 13.52 1.6 ;
      RECT 0.88 1.6 4.64 1.76 ;
      RECT 5.2 1.6 9.44 1.76 ;
      RECT 12.64 1.6 14.96 1.76 ;
      RECT 18.4 1.6 19.52 1.76 ;
      RECT 20.8 1.6 21.92 1.76 ;
      RECT 0.88 1.76 1.04 2.86 ;
      RECT 1.6 1.76 1.76 1.81 ;
      RECT 2.32 1.76 2.48 1.81 ;
      RECT 3.04 1.76 3.2 1.81 ;
      RECT 3.76 1.76 3.92 1.81 ;
      RECT 4.48 1.76 4.64 1.81 ;
      RECT 5.2 1.76 5.36 2.86 ;
      RECT 5.92 1.76 6.08 1.81 ;
      RECT 7.12 1.76 7.28 1.81 ;
      RECT 7.84 1.76 8 1.81 ;
      RECT 8.56 1.76 8.72 1.81 ;
      RECT 9.28 1.76 9.44 1.81 ;
      RECT 12.64 1.76 12.8 2.86 ;
      RECT 13.055 1.76 13.52 1.785 ;
      RECT 14.08 1.76 14.24 1.81 ;
      RECT 14.8 1.76 14.96 1.81 ;
      RECT 18.4 1.76 18.56 2.86 ;
      RECT 19.12 1.76 19.28 1.81 ;
      RECT 21.04 1.76 21.2 2.86 ;
      RECT 13.36 1.785 13.52 1.81 ;
      RECT 9.215 1.995 9.505 2.02 ;
      RECT 10.175 1.995 10.465 2.205 ;
      RECT 7.84 2.02 9.505 2.18 ;
      RECT 7.84 2.18 8 2.44 ;
      RECT 9.215 2.18 9.505 2.205 ;
      RECT 4.415 2.415 4.705 2.625 ;
      RECT 5.855 2.415 6.145 2.44 ;
      RECT 8.255 2.415 8.545 2.44 ;
      RECT 5.855 2.44 8 2.6 ;
      RECT 8.255 2.44 9.92 2.6 ;
      RECT 5.855 2.6 6.145 2.625 ;
      RECT 8.255 2.6 8.545 2.625 ;
      RECT 4.48 2.625 4.64 2.86 ;
      RECT 1.6 2.81 1.76 2.86 ;
      RECT 2.32 2.81 2.48 2.86 ;
      RECT 3.04 2.81 3.2 2.86 ;
      RECT 3.76 2.81 3.92 2.86 ;
      RECT 5.92 2.81 6.08 2.86 ;
      RECT 7.12 2.81 7.28 2.86 ;
      RECT 7.84 2.81 8 2.86 ;
      RECT 8.56 2.81 8.72 2.86 ;
      RECT 9.28 2.81 9.44 2.86 ;
      RECT 13.36 2.81 13.52 2.86 ;
      RECT 14.08 2.81 14.24 2.86 ;
      RECT 14.8 2.81 14.96 2.86 ;
      RECT 17.68 2.81 17.84 2.86 ;
      RECT 19.12 2.81 19.28 2.86 ;
      RECT 15.76 2.835 16.225 3.045 ;
      RECT 20.255 2.835 20.545 3.045 ;
      RECT 22.655 2.835 22.945 2.86 ;
      RECT 0.88 2.86 4.64 3.02 ;
      RECT 5.2 2.86 11.6 3.02 ;
      RECT 12.64 2.86 14.96 3.02 ;
      RECT 17.68 2.86 19.28 3.02 ;
      RECT 21.04 2.86 21.92 3.02 ;
      RECT 22.655 2.86 23.6 3.02 ;
      RECT 0.88 3.02 1.04 3.07 ;
      RECT 1.6 3.02 1.76 3.07 ;
      RECT 2.32 3.02 2.48 3.07 ;
      RECT 3.04 3.02 3.2 3.07 ;
      RECT 3.76 3.02 3.92 3.07 ;
      RECT 4.48 3.02 4.64 3.07 ;
      RECT 5.2 3.02 5.36 3.07 ;
      RECT 5.92 3.02 6.08 3.07 ;
      RECT 7.12 3.02 7.28 3.07 ;
      RECT 7.84 3.02 8 3.07 ;
      RECT 8.56 3.02 8.72 3.07 ;
      RECT 9.28 3.02 9.44 3.07 ;
      RECT 11.44 3.02 11.6 4.095 ;
      RECT 12.64 3.02 12.8 3.07 ;
      RECT 13.36 3.02 13.52 3.07 ;
      RECT 14.08 3.02 14.24 3.07 ;
      RECT 14.8 3.02 14.96 3.07 ;
      RECT 17.68 3.02 17.84 3.07 ;
      RECT 18.4 3.02 18.56 3.07 ;
      RECT 19.12 3.02 19.28 3.07 ;
      RECT 21.04 3.02 21.2 3.07 ;
      RECT 21.76 3.02 21.92 3.28 ;
      RECT 22.655 3.02 22.945 3.045 ;
      RECT 23.44 3.02 23.6 3.07 ;
      RECT 15.76 3.045 15.92 3.07 ;
      RECT 20.32 3.045 20.48 3.07 ;
      RECT 5.855 3.255 6.145 3.28 ;
      RECT 7.295 3.255 7.585 3.465 ;
      RECT 8.735 3.255 9.025 3.465 ;
      RECT 11.92 3.255 12.385 3.44 ;
      RECT 16.415 3.255 16.705 3.28 ;
      RECT 21.215 3.255 21.505 3.28 ;
      RECT 5.68 3.28 6.145 3.465 ;
      RECT 16.24 3.28 16.705 3.465 ;
      RECT 17.2 3.28 19.52 3.44 ;
      RECT 19.84 3.28 21.505 3.44 ;
      RECT 21.76 3.28 22.64 3.44 ;
      RECT 23.68 3.28 24.08 3.44 ;
      RECT 12.095 3.44 12.385 3.465 ;
      RECT 17.92 3.44 18.08 3.68 ;
      RECT 19.36 3.44 19.52 3.68 ;
      RECT 20.08 3.44 20.24 3.68 ;
      RECT 21.215 3.44 21.505 3.465 ;
      RECT 22.48 3.44 22.64 3.68 ;
      RECT 23.68 3.44 23.855 3.86 ;
      RECT 5.68 3.465 5.84 3.53 ;
      RECT 7.36 3.465 7.585 3.53 ;
      RECT 8.8 3.465 9.025 3.53 ;
      RECT 16.24 3.465 16.4 3.65 ;
      RECT 0.625 3.53 0.785 3.675 ;
      RECT 1.96 3.53 2.12 3.675 ;
      RECT 3.4 3.53 3.56 3.675 ;
      RECT 4.84 3.53 5 3.675 ;
      RECT 5.56 3.53 5.84 3.86 ;
      RECT 6.52 3.53 6.68 4.095 ;
      RECT 7.36 3.53 7.64 3.86 ;
      RECT 8.2 3.53 8.36 4.095 ;
      RECT 8.8 3.53 9.08 3.86 ;
      RECT 9.535 3.53 9.695 4.095 ;
      RECT 16.24 3.65 16.41 4.02 ;
      RECT 0.575 3.675 0.865 3.885 ;
      RECT 1.96 3.675 2.305 3.885 ;
      RECT 3.4 3.675 3.745 3.885 ;
      RECT 4.84 3.675 5.185 3.885 ;
      RECT 17.375 3.675 17.665 3.68 ;
      RECT 17.34 3.68 17.665 3.885 ;
      RECT 17.92 3.68 18.2 4.02 ;
      RECT 19.36 3.68 19.535 4.02 ;
      RECT 20.065 3.68 20.24 4.02 ;
      RECT 22.48 3.68 22.655 4.02 ;
      RECT 5.56 3.86 5.72 4.47 ;
      RECT 7.48 3.86 7.64 4.47 ;
      RECT 8.92 3.86 9.08 4.47 ;
      RECT 23.695 3.86 23.855 4.47 ;
      RECT 0.625 3.885 0.785 4.47 ;
      RECT 1.96 3.885 2.12 4.47 ;
      RECT 3.4 3.885 3.56 4.47 ;
      RECT 4.84 3.885 5 4.47 ;
      RECT 17.34 3.885 17.66 4.045 ;
      RECT 16.25 4.02 16.41 4.41 ;
      RECT 18.04 4.02 18.2 4.44 ;
      RECT 19.375 4.02 19.535 4.44 ;
      RECT 20.065 4.02 20.225 4.44 ;
      RECT 22.495 4.02 22.655 4.44 ;
      RECT 17.34 4.045 17.5 4.095 ;
      RECT 6.335 4.095 6.68 4.305 ;
      RECT 8.2 4.095 8.545 4.305 ;
      RECT 9.535 4.095 9.985 4.12 ;
      RECT 11.44 4.095 11.905 4.305 ;
      RECT 16.895 4.095 17.5 4.305 ;
      RECT 9.52 4.12 9.985 4.28 ;
      RECT 9.535 4.28 9.985 4.305 ;
      RECT 6.52 4.305 6.68 4.47 ;
      RECT 8.2 4.305 8.36 4.47 ;
      RECT 9.535 4.305 9.695 4.47 ;
      RECT 11.44 4.305 11.8 4.44 ;
      RECT 17.34 4.305 17.5 4.44 ;
      RECT 11.48 4.44 11.8 4.465 ;
      RECT 11.48 4.465 11.64 4.54 ;
    LAYER Via1 ;
      RECT 0.625 0.745 0.815 0.935 ;
      RECT 2.065 0.745 2.255 0.935 ;
      RECT 3.505 0.745 3.695 0.935 ;
      RECT 4.945 0.745 5.135 0.935 ;
      RECT 6.385 0.745 6.575 0.935 ;
      RECT 8.305 0.745 8.495 0.935 ;
      RECT 13.105 0.745 13.295 0.935 ;
      RECT 14.545 0.745 14.735 0.935 ;
      RECT 16.945 0.745 17.135 0.935 ;
      RECT 23.665 0.745 23.855 0.935 ;
      RECT 5.905 1.165 6.095 1.355 ;
      RECT 7.345 1.165 7.535 1.355 ;
      RECT 8.785 1.165 8.975 1.355 ;
      RECT 10.705 1.165 10.895 1.355 ;
      RECT 19.345 1.165 19.535 1.355 ;
      RECT 20.305 1.165 20.495 1.355 ;
      RECT 21.265 1.165 21.455 1.355 ;
      RECT 13.105 1.585 13.295 1.775 ;
      RECT 9.265 2.005 9.455 2.195 ;
      RECT 10.225 2.005 10.415 2.195 ;
      RECT 21.745 2.005 21.935 2.195 ;
      RECT 4.465 2.425 4.655 2.615 ;
      RECT 5.905 2.425 6.095 2.615 ;
      RECT 8.305 2.425 8.495 2.615 ;
      RECT 10.705 2.425 10.895 2.615 ;
      RECT 15.985 2.845 16.175 3.035 ;
      RECT 20.305 2.845 20.495 3.035 ;
      RECT 22.705 2.845 22.895 3.035 ;
      RECT 5.905 3.265 6.095 3.455 ;
      RECT 7.345 3.265 7.535 3.455 ;
      RECT 8.785 3.265 8.975 3.455 ;
      RECT 12.145 3.265 12.335 3.455 ;
      RECT 16.465 3.265 16.655 3.455 ;
      RECT 21.265 3.265 21.455 3.455 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 2.065 3.685 2.255 3.875 ;
      RECT 3.505 3.685 3.695 3.875 ;
      RECT 4.945 3.685 5.135 3.875 ;
      RECT 13.105 3.685 13.295 3.875 ;
      RECT 14.545 3.685 14.735 3.875 ;
      RECT 17.425 3.685 17.615 3.875 ;
      RECT 6.385 4.105 6.575 4.295 ;
      RECT 8.305 4.105 8.495 4.295 ;
      RECT 9.745 4.105 9.935 4.295 ;
      RECT 11.665 4.105 11.855 4.295 ;
      RECT 16.945 4.105 17.135 4.295 ;
    LAYER Metal2 ;
      RECT 0.575 0.74 8.545 0.94 ;
      RECT 15.02 0.74 17.185 0.94 ;
      RECT 17.42 0.74 23.905 0.94 ;
      RECT 8.3 0.94 8.5 2.665 ;
      RECT 15.02 0.94 15.22 1.16 ;
      RECT 17.42 0.94 17.62 1.16 ;
      RECT 8.78 1.115 8.98 3.26 ;
      RECT 5.855 1.16 7.585 1.36 ;
      RECT 10.655 1.16 15.22 1.36 ;
      RECT 15.5 1.16 17.62 1.36 ;
      RECT 19.295 1.16 20.545 1.36 ;
      RECT 21.215 1.16 22.42 1.36 ;
      RECT 5.9 1.36 6.1 2 ;
      RECT 15.5 1.36 15.7 1.58 ;
      RECT 22.22 1.36 22.42 2.42 ;
      RECT 13.055 1.58 15.7 1.78 ;
      RECT 5.9 2 6.58 2.2 ;
      RECT 9.215 2 10.465 2.2 ;
      RECT 6.38 2.2 6.58 3.26 ;
      RECT 4.415 2.42 6.145 2.62 ;
      RECT 20.78 2.42 22.42 2.62 ;
      RECT 20.78 2.62 20.98 3.26 ;
      RECT 12.14 2.84 16.225 3.04 ;
      RECT 16.46 2.84 20.545 3.04 ;
      RECT 21.26 2.84 22.945 3.04 ;
      RECT 12.14 3.04 12.34 3.26 ;
      RECT 16.46 3.04 16.66 3.505 ;
      RECT 21.26 3.04 21.46 3.505 ;
      RECT 5.855 3.26 12.385 3.46 ;
      RECT 17.42 3.26 20.98 3.46 ;
      RECT 17.42 3.46 17.62 3.925 ;
      RECT 0.575 3.68 5.185 3.88 ;
      RECT 4.94 3.88 5.14 4.1 ;
      RECT 4.94 4.1 9.985 4.3 ;
      RECT 11.615 4.1 17.185 4.3 ;
  END
END PULSEGEN_X1
END LIBRARY
