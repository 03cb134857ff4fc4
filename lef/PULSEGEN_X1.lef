VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PULSEGEN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PULSEGEN_X1 0 0 ;
  SIZE 26.4 BY 5.04 ;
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
        RECT 24.16 1.55 24.32 2.02 ;
        RECT 10.72 1.6 11.12 1.81 ;
        RECT 10.72 1.81 10.88 1.995 ;
        RECT 10.655 1.995 10.945 2.205 ;
        RECT 23.615 1.995 23.905 2.02 ;
        RECT 23.615 2.02 24.32 2.18 ;
        RECT 23.615 2.18 23.905 2.205 ;
        RECT 24.16 2.18 24.32 2.415 ;
        RECT 24.095 2.415 24.385 2.625 ;
        RECT 24.16 2.625 24.32 3.07 ;
      LAYER Metal2 ;
        RECT 10.655 2 23.905 2.2 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.1948 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.68 0.55 14.84 0.76 ;
        RECT 16.12 0.55 16.28 0.76 ;
        RECT 14.32 0.76 14.84 0.92 ;
        RECT 16.12 0.76 16.4 1.15 ;
        RECT 14.32 0.92 14.48 1.18 ;
        RECT 14.68 0.92 14.84 1.15 ;
        RECT 16.24 1.15 16.4 1.18 ;
        RECT 13.84 1.18 14.48 1.34 ;
        RECT 16.24 1.18 17.12 1.34 ;
        RECT 13.84 1.34 14 3.28 ;
        RECT 16.96 1.34 17.12 2.415 ;
        RECT 16.895 2.415 17.185 2.625 ;
        RECT 16.96 2.625 17.12 3.28 ;
        RECT 14.495 3.255 14.785 3.28 ;
        RECT 15.935 3.255 16.225 3.28 ;
        RECT 13.84 3.28 14.785 3.44 ;
        RECT 15.935 3.28 17.12 3.44 ;
        RECT 14.495 3.44 14.785 3.465 ;
        RECT 15.935 3.44 16.28 3.465 ;
        RECT 14.56 3.465 14.785 3.53 ;
        RECT 16 3.465 16.28 3.86 ;
        RECT 14.56 3.53 14.84 3.86 ;
        RECT 14.68 3.86 14.84 4.47 ;
        RECT 16.12 3.86 16.28 4.47 ;
      LAYER Metal2 ;
        RECT 14.495 3.26 16.225 3.46 ;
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
        RECT 15.4 3.53 15.56 4.82 ;
        RECT 25.105 3.53 25.265 4.82 ;
        RECT 16.75 3.81 16.91 4.82 ;
        RECT 20.68 3.84 20.84 4.82 ;
        RECT 23.56 3.84 23.72 4.82 ;
        RECT 13.83 4.28 13.99 4.82 ;
        RECT 0 4.82 26.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 26.4 0.22 ;
        RECT 1.24 0.22 1.4 1.15 ;
        RECT 2.68 0.22 2.84 1.15 ;
        RECT 4.12 0.22 4.28 1.15 ;
        RECT 13.83 0.22 13.99 0.76 ;
        RECT 15.4 0.22 15.56 1.15 ;
        RECT 16.96 0.22 17.12 0.76 ;
        RECT 20.68 0.22 20.84 0.82 ;
        RECT 22.6 0.22 22.76 0.76 ;
        RECT 24.76 0.22 24.92 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 11.45 0.5 11.61 0.6 ;
      RECT 17.78 0.5 17.94 0.6 ;
      RECT 23.215 0.5 23.375 0.6 ;
      RECT 0.625 0.55 0.785 0.735 ;
      RECT 1.96 0.55 2.12 0.735 ;
      RECT 3.4 0.55 3.56 0.735 ;
      RECT 4.84 0.55 5 0.735 ;
      RECT 5.56 0.55 5.72 0.735 ;
      RECT 6.52 0.55 6.68 0.76 ;
      RECT 7.48 0.55 7.64 0.735 ;
      RECT 8.2 0.55 8.36 0.76 ;
      RECT 8.92 0.55 9.08 0.735 ;
      RECT 9.535 0.55 9.695 0.76 ;
      RECT 25.615 0.55 25.775 0.76 ;
      RECT 21.64 0.56 21.8 0.6 ;
      RECT 10.62 0.6 10.78 1.02 ;
      RECT 11.44 0.6 11.61 0.92 ;
      RECT 17.78 0.6 18.1 0.76 ;
      RECT 20.065 0.6 20.225 1.02 ;
      RECT 21.64 0.6 21.92 0.98 ;
      RECT 23.2 0.6 23.375 0.735 ;
      RECT 23.905 0.6 24.065 1.02 ;
      RECT 0.575 0.735 0.865 0.945 ;
      RECT 1.96 0.735 2.305 0.945 ;
      RECT 3.4 0.735 3.745 0.945 ;
      RECT 4.84 0.735 5.185 0.945 ;
      RECT 5.56 0.735 6.145 0.945 ;
      RECT 7.295 0.735 7.64 0.945 ;
      RECT 8.735 0.735 9.08 0.945 ;
      RECT 19.295 0.735 19.585 0.945 ;
      RECT 23.135 0.735 23.425 0.945 ;
      RECT 6.4 0.76 6.68 1.15 ;
      RECT 8.2 0.76 8.48 1.15 ;
      RECT 9.52 0.76 9.695 1.18 ;
      RECT 17.78 0.76 18.32 0.92 ;
      RECT 25.6 0.76 25.775 1.18 ;
      RECT 11.44 0.92 11.6 2.86 ;
      RECT 18.16 0.92 18.32 1.18 ;
      RECT 0.625 0.945 0.785 1.15 ;
      RECT 1.96 0.945 2.12 1.15 ;
      RECT 3.4 0.945 3.56 1.15 ;
      RECT 4.84 0.945 5 1.15 ;
      RECT 5.56 0.945 5.72 1.15 ;
      RECT 7.48 0.945 7.64 1.15 ;
      RECT 8.92 0.945 9.08 1.15 ;
      RECT 19.36 0.945 19.52 2.02 ;
      RECT 21.76 0.98 21.92 3.28 ;
      RECT 10.46 1.02 10.78 1.18 ;
      RECT 20.065 1.02 20.24 1.18 ;
      RECT 23.905 1.02 24.08 1.18 ;
      RECT 6.4 1.15 6.56 1.575 ;
      RECT 8.255 1.15 8.48 1.155 ;
      RECT 8.255 1.155 8.545 1.365 ;
      RECT 12.095 1.155 12.385 1.18 ;
      RECT 13.055 1.155 13.345 1.18 ;
      RECT 17.375 1.155 17.665 1.365 ;
      RECT 18.815 1.155 19.105 1.18 ;
      RECT 9.52 1.18 9.92 1.34 ;
      RECT 10.24 1.18 10.78 1.34 ;
      RECT 12.095 1.18 13.345 1.34 ;
      RECT 18.16 1.18 19.105 1.34 ;
      RECT 19.84 1.18 20.24 1.34 ;
      RECT 23.68 1.18 24.08 1.34 ;
      RECT 25.6 1.18 26 1.34 ;
      RECT 9.76 1.34 9.92 2.02 ;
      RECT 10.24 1.34 10.4 2.415 ;
      RECT 12.095 1.34 12.385 1.365 ;
      RECT 12.64 1.34 12.8 3.07 ;
      RECT 13.055 1.34 13.345 1.365 ;
      RECT 18.16 1.34 18.32 3.65 ;
      RECT 18.815 1.34 19.105 1.365 ;
      RECT 19.84 1.34 20 2.44 ;
      RECT 23.68 1.34 23.84 1.6 ;
      RECT 25.84 1.34 26 3.53 ;
      RECT 17.44 1.365 17.6 3.07 ;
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
      RECT 14.32 1.55 14.48 1.6 ;
      RECT 15.04 1.55 15.2 1.6 ;
      RECT 15.76 1.55 15.92 1.6 ;
      RECT 16.48 1.55 16.64 1.6 ;
      RECT 20.32 1.55 20.48 1.6 ;
      RECT 21.04 1.55 21.2 1.6 ;
      RECT 22.24 1.55 22.4 1.575 ;
      RECT 22.96 1.55 23.12 1.6 ;
      RECT 25.36 1.55 25.52 2.86 ;
      RECT 6.335 1.575 6.625 1.785 ;
      RECT 22.175 1.575 22.465 1.785 ;
      RECT 0.88 1.6 4.64 1.76 ;
      RECT 5.2 1.6 6.08 1.76 ;
      RECT 7.12 1.6 9.44 1.76 ;
      RECT 14.32 1.6 16.64 1.76 ;
      RECT 20.32 1.6 21.2 1.76 ;
      RECT 22.96 1.6 23.84 1.76 ;
      RECT 0.88 1.76 1.04 2.86 ;
      RECT 1.6 1.76 1.76 1.81 ;
      RECT 2.32 1.76 2.48 1.81 ;
      RECT 3.04 1.76 3.2 1.81 ;
      RECT 3.76 1.76 3.92 1.81 ;
      RECT 4.48 1.76 4.64 1.81 ;
      RECT 5.2 1.76 5.36 2.86 ;
      RECT 5.92 1.76 6.08 2.02 ;
      RECT 7.12 1.76 7.28 2.02 ;
      RECT 7.84 1.76 8 1.81 ;
      RECT 8.56 1.76 8.72 1.81 ;
      RECT 9.28 1.76 9.44 1.81 ;
      RECT 14.32 1.76 14.48 2.86 ;
      RECT 15.04 1.76 15.2 1.81 ;
      RECT 15.76 1.76 15.92 1.81 ;
      RECT 16.48 1.76 16.64 1.81 ;
      RECT 20.32 1.76 20.48 2.86 ;
      RECT 21.04 1.76 21.2 1.81 ;
      RECT 22.96 1.76 23.12 2.835 ;
      RECT 22.24 1.785 22.4 3.07 ;
      RECT 7.775 1.995 8.065 2.02 ;
      RECT 5.92 2.02 7.28 2.18 ;
      RECT 7.775 2.02 9.92 2.18 ;
      RECT 18.64 2.02 19.52 2.18 ;
      RECT 7.775 2.18 8.065 2.205 ;
      RECT 18.64 2.18 18.8 3.7 ;
      RECT 4.415 2.415 4.705 2.625 ;
      RECT 5.855 2.415 6.145 2.44 ;
      RECT 10.175 2.415 10.465 2.44 ;
      RECT 5.855 2.44 10.465 2.6 ;
      RECT 19.12 2.44 20 2.6 ;
      RECT 5.855 2.6 6.145 2.625 ;
      RECT 10.175 2.6 10.465 2.625 ;
      RECT 19.12 2.6 19.28 3.28 ;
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
      RECT 15.04 2.81 15.2 2.86 ;
      RECT 15.76 2.81 15.92 2.835 ;
      RECT 16.48 2.81 16.64 2.86 ;
      RECT 19.6 2.81 19.76 2.86 ;
      RECT 21.04 2.81 21.2 2.835 ;
      RECT 15.76 2.835 16.225 2.86 ;
      RECT 21.04 2.835 21.505 2.86 ;
      RECT 22.655 2.835 23.12 2.86 ;
      RECT 24.575 2.835 24.865 2.86 ;
      RECT 0.88 2.86 4.64 3.02 ;
      RECT 5.2 2.86 11.6 3.02 ;
      RECT 14.32 2.86 16.64 3.02 ;
      RECT 19.6 2.86 21.505 3.02 ;
      RECT 22.655 2.86 23.84 3.02 ;
      RECT 24.575 2.86 25.52 3.02 ;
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
      RECT 11.44 3.02 11.6 3.7 ;
      RECT 14.32 3.02 14.48 3.07 ;
      RECT 15.04 3.02 15.2 3.07 ;
      RECT 15.76 3.02 16.225 3.045 ;
      RECT 16.48 3.02 16.64 3.07 ;
      RECT 19.6 3.02 19.76 3.07 ;
      RECT 20.32 3.02 20.48 3.07 ;
      RECT 21.04 3.02 21.505 3.045 ;
      RECT 22.655 3.02 23.12 3.045 ;
      RECT 23.68 3.02 23.84 3.28 ;
      RECT 24.575 3.02 24.865 3.045 ;
      RECT 25.36 3.02 25.52 3.07 ;
      RECT 15.76 3.045 15.92 3.07 ;
      RECT 21.04 3.045 21.2 3.07 ;
      RECT 22.96 3.045 23.12 3.07 ;
      RECT 5.855 3.255 6.145 3.28 ;
      RECT 7.295 3.255 7.585 3.465 ;
      RECT 8.735 3.255 9.025 3.465 ;
      RECT 19.775 3.255 20.065 3.28 ;
      RECT 23.135 3.255 23.425 3.28 ;
      RECT 5.68 3.28 6.145 3.465 ;
      RECT 19.12 3.28 21.44 3.44 ;
      RECT 21.76 3.28 23.425 3.44 ;
      RECT 23.68 3.28 24.56 3.44 ;
      RECT 19.775 3.44 20.065 3.465 ;
      RECT 21.28 3.44 21.44 3.68 ;
      RECT 22 3.44 22.16 3.68 ;
      RECT 23.135 3.44 23.425 3.465 ;
      RECT 24.4 3.44 24.56 3.68 ;
      RECT 5.68 3.465 5.84 3.53 ;
      RECT 7.36 3.465 7.585 3.53 ;
      RECT 8.8 3.465 9.025 3.53 ;
      RECT 19.84 3.465 20 3.68 ;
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
      RECT 25.615 3.53 26 3.7 ;
      RECT 18.13 3.65 18.32 4.02 ;
      RECT 0.575 3.675 0.865 3.885 ;
      RECT 1.96 3.675 2.305 3.885 ;
      RECT 3.4 3.675 3.745 3.885 ;
      RECT 4.84 3.675 5.185 3.885 ;
      RECT 14.015 3.675 14.305 3.7 ;
      RECT 19.84 3.68 20.12 4.02 ;
      RECT 21.28 3.68 21.455 4.02 ;
      RECT 21.985 3.68 22.16 4.02 ;
      RECT 24.4 3.68 24.575 4.02 ;
      RECT 11.44 3.7 14.305 3.86 ;
      RECT 18.64 3.7 19.42 3.86 ;
      RECT 25.6 3.7 26 3.86 ;
      RECT 5.56 3.86 5.72 4.47 ;
      RECT 7.48 3.86 7.64 4.47 ;
      RECT 8.92 3.86 9.08 4.47 ;
      RECT 11.44 3.86 11.6 4.12 ;
      RECT 14.015 3.86 14.305 3.885 ;
      RECT 19.1 3.86 19.42 4.095 ;
      RECT 25.615 3.86 25.775 4.095 ;
      RECT 0.625 3.885 0.785 4.47 ;
      RECT 1.96 3.885 2.12 4.47 ;
      RECT 3.4 3.885 3.56 4.47 ;
      RECT 4.84 3.885 5 4.47 ;
      RECT 18.13 4.02 18.29 4.41 ;
      RECT 19.96 4.02 20.12 4.44 ;
      RECT 21.295 4.02 21.455 4.44 ;
      RECT 21.985 4.02 22.145 4.44 ;
      RECT 24.415 4.02 24.575 4.44 ;
      RECT 6.335 4.095 6.68 4.305 ;
      RECT 8.2 4.095 8.545 4.305 ;
      RECT 9.535 4.095 9.985 4.12 ;
      RECT 18.815 4.095 19.42 4.305 ;
      RECT 25.535 4.095 25.825 4.305 ;
      RECT 9.52 4.12 9.985 4.28 ;
      RECT 11.44 4.12 11.61 4.44 ;
      RECT 9.535 4.28 9.985 4.305 ;
      RECT 6.52 4.305 6.68 4.47 ;
      RECT 8.2 4.305 8.36 4.47 ;
      RECT 9.535 4.305 9.695 4.47 ;
      RECT 19.26 4.305 19.42 4.44 ;
      RECT 25.615 4.305 25.775 4.47 ;
      RECT 11.45 4.44 11.61 4.54 ;
    LAYER Via1 ;
      RECT 0.625 0.745 0.815 0.935 ;
      RECT 2.065 0.745 2.255 0.935 ;
      RECT 3.505 0.745 3.695 0.935 ;
      RECT 4.945 0.745 5.135 0.935 ;
      RECT 5.905 0.745 6.095 0.935 ;
      RECT 7.345 0.745 7.535 0.935 ;
      RECT 8.785 0.745 8.975 0.935 ;
      RECT 19.345 0.745 19.535 0.935 ;
      RECT 23.185 0.745 23.375 0.935 ;
      RECT 8.305 1.165 8.495 1.355 ;
      RECT 12.145 1.165 12.335 1.355 ;
      RECT 13.105 1.165 13.295 1.355 ;
      RECT 17.425 1.165 17.615 1.355 ;
      RECT 18.865 1.165 19.055 1.355 ;
      RECT 6.385 1.585 6.575 1.775 ;
      RECT 22.225 1.585 22.415 1.775 ;
      RECT 7.825 2.005 8.015 2.195 ;
      RECT 10.705 2.005 10.895 2.195 ;
      RECT 23.665 2.005 23.855 2.195 ;
      RECT 4.465 2.425 4.655 2.615 ;
      RECT 5.905 2.425 6.095 2.615 ;
      RECT 10.225 2.425 10.415 2.615 ;
      RECT 15.985 2.845 16.175 3.035 ;
      RECT 21.265 2.845 21.455 3.035 ;
      RECT 22.705 2.845 22.895 3.035 ;
      RECT 24.625 2.845 24.815 3.035 ;
      RECT 5.905 3.265 6.095 3.455 ;
      RECT 7.345 3.265 7.535 3.455 ;
      RECT 8.785 3.265 8.975 3.455 ;
      RECT 14.545 3.265 14.735 3.455 ;
      RECT 15.985 3.265 16.175 3.455 ;
      RECT 19.825 3.265 20.015 3.455 ;
      RECT 23.185 3.265 23.375 3.455 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 2.065 3.685 2.255 3.875 ;
      RECT 3.505 3.685 3.695 3.875 ;
      RECT 4.945 3.685 5.135 3.875 ;
      RECT 14.065 3.685 14.255 3.875 ;
      RECT 6.385 4.105 6.575 4.295 ;
      RECT 8.305 4.105 8.495 4.295 ;
      RECT 9.745 4.105 9.935 4.295 ;
      RECT 18.865 4.105 19.055 4.295 ;
      RECT 25.585 4.105 25.775 4.295 ;
    LAYER Metal2 ;
      RECT 0.575 0.74 5.185 0.94 ;
      RECT 5.855 0.74 9.025 0.94 ;
      RECT 19.295 0.74 23.425 0.94 ;
      RECT 4.94 0.94 5.14 1.58 ;
      RECT 8.78 0.94 8.98 1.16 ;
      RECT 18.86 1.115 19.06 1.58 ;
      RECT 7.82 1.16 8.545 1.36 ;
      RECT 8.78 1.16 12.385 1.36 ;
      RECT 13.055 1.16 17.665 1.36 ;
      RECT 7.82 1.36 8.02 2 ;
      RECT 8.78 1.36 8.98 3.26 ;
      RECT 4.94 1.58 6.625 1.78 ;
      RECT 18.86 1.58 22.465 1.78 ;
      RECT 6.38 1.78 6.58 2 ;
      RECT 6.38 2 8.065 2.2 ;
      RECT 10.22 2.375 10.42 3.26 ;
      RECT 4.415 2.42 6.145 2.62 ;
      RECT 11.18 2.42 17.14 2.62 ;
      RECT 11.18 2.62 11.38 3.26 ;
      RECT 16.94 2.62 17.14 3.26 ;
      RECT 15.935 2.84 16.66 3.04 ;
      RECT 21.215 2.84 22.945 3.04 ;
      RECT 23.18 2.84 24.865 3.04 ;
      RECT 16.46 3.04 16.66 3.68 ;
      RECT 23.18 3.04 23.38 3.505 ;
      RECT 5.855 3.26 9.025 3.46 ;
      RECT 10.22 3.26 11.38 3.46 ;
      RECT 16.94 3.26 20.065 3.46 ;
      RECT 14.06 3.635 14.26 4.1 ;
      RECT 0.575 3.68 5.185 3.88 ;
      RECT 16.46 3.68 19.54 3.88 ;
      RECT 4.94 3.88 5.14 4.1 ;
      RECT 19.34 3.88 19.54 4.1 ;
      RECT 4.94 4.1 9.985 4.3 ;
      RECT 14.06 4.1 19.105 4.3 ;
      RECT 19.34 4.1 25.825 4.3 ;
  END
END PULSEGEN_X1
END LIBRARY
