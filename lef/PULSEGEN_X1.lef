VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO PULSEGEN_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PULSEGEN_X1 0 0 ;
  SIZE 21.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.8 1.55 14.96 1.6 ;
        RECT 18.16 1.55 18.32 2.415 ;
        RECT 14.56 1.6 15.2 1.76 ;
        RECT 14.8 1.76 15.2 1.81 ;
        RECT 15.04 1.81 15.2 2.415 ;
        RECT 14.975 2.415 15.265 2.625 ;
        RECT 17.855 2.415 18.32 2.625 ;
        RECT 18.16 2.625 18.32 3.07 ;
      LAYER Metal2 ;
        RECT 14.975 2.42 18.145 2.62 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.9902 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.76 0.55 12.92 0.76 ;
        RECT 12.64 0.76 12.92 1.15 ;
        RECT 12.64 1.15 12.8 2.415 ;
        RECT 12.575 2.415 12.865 2.625 ;
        RECT 12.64 2.625 12.8 3.53 ;
        RECT 12.64 3.53 12.92 3.86 ;
        RECT 12.76 3.86 12.92 4.47 ;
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
        RECT 13.72 3.84 13.88 4.82 ;
        RECT 15.265 3.84 15.425 4.82 ;
        RECT 17.8 3.84 17.96 4.82 ;
        RECT 19.72 4.18 19.88 4.82 ;
        RECT 11.88 4.28 12.04 4.82 ;
        RECT 0 4.82 21.12 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 1.24 0.22 1.4 1.15 ;
        RECT 2.68 0.22 2.84 1.15 ;
        RECT 4.12 0.22 4.28 1.15 ;
        RECT 11.88 0.22 12.04 0.76 ;
        RECT 13.72 0.22 13.88 1.15 ;
        RECT 15.88 0.22 16.04 0.76 ;
        RECT 17.8 0.22 17.96 0.82 ;
        RECT 19.72 0.22 19.88 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 11 0.5 11.16 0.575 ;
      RECT 15.16 0.5 15.32 0.575 ;
      RECT 19.02 0.5 19.18 0.6 ;
      RECT 0.625 0.55 0.785 0.735 ;
      RECT 1.96 0.55 2.12 0.735 ;
      RECT 3.4 0.55 3.56 0.735 ;
      RECT 4.84 0.55 5 0.76 ;
      RECT 5.56 0.55 5.72 0.735 ;
      RECT 6.28 0.55 6.44 0.76 ;
      RECT 7 0.55 7.16 0.735 ;
      RECT 7.72 0.55 7.88 0.76 ;
      RECT 8.68 0.55 8.84 0.735 ;
      RECT 9.535 0.55 9.695 0.735 ;
      RECT 20.335 0.55 20.495 0.76 ;
      RECT 16.84 0.56 17 0.575 ;
      RECT 11 0.575 11.32 0.6 ;
      RECT 15 0.575 15.32 0.735 ;
      RECT 16.84 0.575 17.16 0.6 ;
      RECT 10.96 0.6 11.32 0.735 ;
      RECT 14.44 0.6 14.6 0.995 ;
      RECT 16.72 0.6 17.16 0.735 ;
      RECT 18.415 0.6 18.575 1.02 ;
      RECT 18.88 0.6 19.18 0.92 ;
      RECT 0.575 0.735 0.865 0.945 ;
      RECT 1.96 0.735 2.305 0.945 ;
      RECT 3.4 0.735 3.745 0.945 ;
      RECT 5.375 0.735 5.72 0.945 ;
      RECT 6.815 0.735 7.16 0.945 ;
      RECT 8.255 0.735 8.84 0.945 ;
      RECT 9.215 0.735 9.695 0.945 ;
      RECT 10.96 0.735 11.425 0.945 ;
      RECT 14.975 0.735 15.32 0.92 ;
      RECT 16.72 0.735 17.185 0.945 ;
      RECT 4.84 0.76 5.12 1.15 ;
      RECT 6.28 0.76 6.56 1.15 ;
      RECT 7.72 0.76 8 1.15 ;
      RECT 20.32 0.76 20.495 1.18 ;
      RECT 14.975 0.92 15.265 0.945 ;
      RECT 18.88 0.92 19.04 2.835 ;
      RECT 0.625 0.945 0.785 1.15 ;
      RECT 1.96 0.945 2.12 1.15 ;
      RECT 3.4 0.945 3.56 1.15 ;
      RECT 5.56 0.945 5.72 1.15 ;
      RECT 7 0.945 7.16 1.15 ;
      RECT 8.56 0.945 8.84 1.15 ;
      RECT 9.535 0.945 9.695 1.15 ;
      RECT 10.96 0.945 11.12 1.6 ;
      RECT 16.72 0.945 17 0.98 ;
      RECT 16.72 0.98 16.88 3.28 ;
      RECT 14.44 0.995 14.76 1.155 ;
      RECT 18.255 1.02 18.575 1.18 ;
      RECT 4.895 1.15 5.12 1.155 ;
      RECT 6.335 1.15 6.56 1.155 ;
      RECT 7.775 1.15 8 1.155 ;
      RECT 8.56 1.15 8.72 1.995 ;
      RECT 4.895 1.155 5.185 1.365 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 7.775 1.155 8.065 1.365 ;
      RECT 14.44 1.155 14.785 1.36 ;
      RECT 19.295 1.155 19.585 1.18 ;
      RECT 17.68 1.18 18.575 1.34 ;
      RECT 19.295 1.18 20 1.34 ;
      RECT 20.32 1.18 20.72 1.34 ;
      RECT 17.68 1.34 17.84 1.55 ;
      RECT 19.295 1.34 19.585 1.365 ;
      RECT 19.84 1.34 20 1.55 ;
      RECT 20.56 1.34 20.72 3.7 ;
      RECT 14.495 1.36 14.785 1.365 ;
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
      RECT 9.28 1.55 9.44 1.6 ;
      RECT 11.44 1.55 11.6 1.995 ;
      RECT 12.16 1.55 12.32 3.255 ;
      RECT 13.36 1.55 13.52 3.255 ;
      RECT 14.08 1.55 14.24 2.415 ;
      RECT 15.52 1.55 15.68 2.86 ;
      RECT 16.24 1.55 16.4 1.575 ;
      RECT 17.44 1.55 17.84 1.76 ;
      RECT 19.36 1.55 19.52 1.995 ;
      RECT 19.84 1.55 20.24 1.76 ;
      RECT 15.935 1.575 16.4 1.785 ;
      RECT 0.88 1.6 4.64 1.76 ;
      RECT 5.2 1.6 8.24 1.76 ;
      RECT 9.28 1.6 11.12 1.76 ;
      RECT 0.88 1.76 1.04 2.86 ;
      RECT 1.6 1.76 1.76 1.81 ;
      RECT 2.32 1.76 2.48 1.81 ;
      RECT 3.04 1.76 3.2 1.81 ;
      RECT 3.76 1.76 3.92 1.81 ;
      RECT 4.48 1.76 4.64 1.81 ;
      RECT 5.2 1.76 5.36 2.86 ;
      RECT 5.92 1.76 6.08 1.81 ;
      RECT 6.64 1.76 6.8 1.81 ;
      RECT 7.36 1.76 7.52 1.81 ;
      RECT 8.08 1.76 8.24 1.81 ;
      RECT 9.28 1.76 9.44 2.835 ;
      RECT 10.72 1.76 10.88 2.44 ;
      RECT 17.44 1.76 17.6 3.28 ;
      RECT 20.08 1.76 20.24 3.07 ;
      RECT 16.24 1.785 16.4 3.07 ;
      RECT 8.56 1.995 9.025 2.205 ;
      RECT 11.135 1.995 11.6 2.205 ;
      RECT 19.295 1.995 19.585 2.205 ;
      RECT 8.56 2.205 8.72 2.44 ;
      RECT 11.44 2.205 11.6 3.07 ;
      RECT 19.36 2.205 19.52 3.07 ;
      RECT 6.815 2.415 7.105 2.44 ;
      RECT 14.015 2.415 14.305 2.625 ;
      RECT 6.815 2.44 8.72 2.6 ;
      RECT 10.72 2.44 11.12 2.6 ;
      RECT 6.815 2.6 7.105 2.625 ;
      RECT 8.56 2.6 8.72 3.53 ;
      RECT 10.96 2.6 11.12 4.54 ;
      RECT 14.08 2.625 14.24 2.86 ;
      RECT 1.6 2.81 1.76 2.86 ;
      RECT 2.32 2.81 2.48 2.86 ;
      RECT 3.04 2.81 3.2 2.86 ;
      RECT 3.76 2.81 3.92 2.86 ;
      RECT 4.48 2.81 4.64 2.835 ;
      RECT 5.92 2.81 6.08 2.86 ;
      RECT 6.64 2.81 6.8 2.86 ;
      RECT 7.36 2.81 7.52 2.86 ;
      RECT 8.08 2.81 8.24 2.835 ;
      RECT 10.48 2.81 10.64 2.835 ;
      RECT 4.415 2.835 4.705 2.86 ;
      RECT 7.775 2.835 8.24 2.86 ;
      RECT 9.215 2.835 9.505 3.045 ;
      RECT 10.175 2.835 10.64 3.045 ;
      RECT 14.495 2.835 14.785 2.86 ;
      RECT 18.815 2.835 19.105 3.045 ;
      RECT 0.88 2.86 4.705 3.02 ;
      RECT 5.2 2.86 8.24 3.02 ;
      RECT 14.08 2.86 15.68 3.02 ;
      RECT 0.88 3.02 1.04 3.07 ;
      RECT 1.6 3.02 1.76 3.07 ;
      RECT 2.32 3.02 2.48 3.07 ;
      RECT 3.04 3.02 3.2 3.07 ;
      RECT 3.76 3.02 3.92 3.07 ;
      RECT 4.415 3.02 4.705 3.045 ;
      RECT 5.2 3.02 5.36 3.07 ;
      RECT 5.92 3.02 6.08 3.07 ;
      RECT 6.64 3.02 6.8 3.07 ;
      RECT 7.36 3.02 7.52 3.07 ;
      RECT 7.775 3.02 8.24 3.045 ;
      RECT 14.08 3.02 14.24 3.07 ;
      RECT 14.495 3.02 14.785 3.045 ;
      RECT 15.52 3.02 15.68 3.07 ;
      RECT 4.48 3.045 4.64 3.07 ;
      RECT 8.08 3.045 8.24 3.07 ;
      RECT 9.28 3.045 9.44 3.07 ;
      RECT 10.48 3.045 10.64 3.07 ;
      RECT 18.88 3.045 19.04 4.12 ;
      RECT 5.375 3.255 5.665 3.465 ;
      RECT 6.815 3.255 7.105 3.465 ;
      RECT 12.095 3.255 12.385 3.465 ;
      RECT 13.36 3.255 13.825 3.44 ;
      RECT 17.855 3.255 18.145 3.28 ;
      RECT 16.48 3.28 16.88 3.44 ;
      RECT 17.44 3.28 18.56 3.44 ;
      RECT 13.535 3.44 13.825 3.465 ;
      RECT 16.48 3.44 16.64 3.68 ;
      RECT 17.855 3.44 18.145 3.465 ;
      RECT 18.4 3.44 18.56 3.68 ;
      RECT 5.44 3.465 5.665 3.53 ;
      RECT 6.88 3.465 7.105 3.53 ;
      RECT 0.625 3.53 0.785 3.675 ;
      RECT 1.96 3.53 2.12 3.675 ;
      RECT 3.4 3.53 3.56 3.675 ;
      RECT 4.84 3.53 5 4.095 ;
      RECT 5.44 3.53 5.72 3.86 ;
      RECT 6.28 3.53 6.44 4.095 ;
      RECT 6.88 3.53 7.16 3.86 ;
      RECT 7.72 3.53 7.88 4.095 ;
      RECT 8.56 3.53 8.84 3.86 ;
      RECT 9.535 3.53 9.695 4.095 ;
      RECT 0.575 3.675 0.865 3.885 ;
      RECT 1.96 3.675 2.305 3.885 ;
      RECT 3.4 3.675 3.745 3.885 ;
      RECT 10.175 3.675 10.465 3.68 ;
      RECT 19.295 3.675 19.585 3.7 ;
      RECT 10.14 3.68 10.465 3.885 ;
      RECT 16.48 3.68 16.655 4.02 ;
      RECT 18.4 3.68 18.575 4.02 ;
      RECT 19.295 3.7 20.72 3.86 ;
      RECT 14.335 3.84 14.495 4.095 ;
      RECT 17.185 3.84 17.345 4.095 ;
      RECT 5.56 3.86 5.72 4.47 ;
      RECT 7 3.86 7.16 4.47 ;
      RECT 8.68 3.86 8.84 4.47 ;
      RECT 19.295 3.86 19.585 3.885 ;
      RECT 20.175 3.86 20.495 4.02 ;
      RECT 0.625 3.885 0.785 4.47 ;
      RECT 1.96 3.885 2.12 4.47 ;
      RECT 3.4 3.885 3.56 4.47 ;
      RECT 10.14 3.885 10.46 4.045 ;
      RECT 16.495 4.02 16.655 4.44 ;
      RECT 18.415 4.02 18.575 4.44 ;
      RECT 20.335 4.02 20.495 4.44 ;
      RECT 10.14 4.045 10.3 4.44 ;
      RECT 4.84 4.095 5.185 4.305 ;
      RECT 6.28 4.095 6.625 4.305 ;
      RECT 7.72 4.095 8.065 4.305 ;
      RECT 9.215 4.095 9.695 4.305 ;
      RECT 14.335 4.095 14.785 4.12 ;
      RECT 16.895 4.095 17.345 4.12 ;
      RECT 14.32 4.12 14.785 4.28 ;
      RECT 16.895 4.12 17.36 4.28 ;
      RECT 18.88 4.12 19.18 4.44 ;
      RECT 14.335 4.28 14.785 4.305 ;
      RECT 16.895 4.28 17.345 4.305 ;
      RECT 4.84 4.305 5 4.47 ;
      RECT 6.28 4.305 6.44 4.47 ;
      RECT 7.72 4.305 7.88 4.47 ;
      RECT 9.535 4.305 9.695 4.47 ;
      RECT 14.335 4.305 14.495 4.44 ;
      RECT 17.185 4.305 17.345 4.44 ;
    LAYER Via1 ;
      RECT 0.625 0.745 0.815 0.935 ;
      RECT 2.065 0.745 2.255 0.935 ;
      RECT 3.505 0.745 3.695 0.935 ;
      RECT 5.425 0.745 5.615 0.935 ;
      RECT 6.865 0.745 7.055 0.935 ;
      RECT 8.305 0.745 8.495 0.935 ;
      RECT 9.265 0.745 9.455 0.935 ;
      RECT 11.185 0.745 11.375 0.935 ;
      RECT 15.025 0.745 15.215 0.935 ;
      RECT 16.945 0.745 17.135 0.935 ;
      RECT 4.945 1.165 5.135 1.355 ;
      RECT 6.385 1.165 6.575 1.355 ;
      RECT 7.825 1.165 8.015 1.355 ;
      RECT 14.545 1.165 14.735 1.355 ;
      RECT 19.345 1.165 19.535 1.355 ;
      RECT 15.985 1.585 16.175 1.775 ;
      RECT 8.785 2.005 8.975 2.195 ;
      RECT 11.185 2.005 11.375 2.195 ;
      RECT 19.345 2.005 19.535 2.195 ;
      RECT 6.865 2.425 7.055 2.615 ;
      RECT 14.065 2.425 14.255 2.615 ;
      RECT 15.025 2.425 15.215 2.615 ;
      RECT 17.905 2.425 18.095 2.615 ;
      RECT 4.465 2.845 4.655 3.035 ;
      RECT 7.825 2.845 8.015 3.035 ;
      RECT 9.265 2.845 9.455 3.035 ;
      RECT 10.225 2.845 10.415 3.035 ;
      RECT 14.545 2.845 14.735 3.035 ;
      RECT 18.865 2.845 19.055 3.035 ;
      RECT 5.425 3.265 5.615 3.455 ;
      RECT 6.865 3.265 7.055 3.455 ;
      RECT 12.145 3.265 12.335 3.455 ;
      RECT 13.585 3.265 13.775 3.455 ;
      RECT 17.905 3.265 18.095 3.455 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 2.065 3.685 2.255 3.875 ;
      RECT 3.505 3.685 3.695 3.875 ;
      RECT 10.225 3.685 10.415 3.875 ;
      RECT 19.345 3.685 19.535 3.875 ;
      RECT 4.945 4.105 5.135 4.295 ;
      RECT 6.385 4.105 6.575 4.295 ;
      RECT 7.825 4.105 8.015 4.295 ;
      RECT 9.265 4.105 9.455 4.295 ;
      RECT 14.545 4.105 14.735 4.295 ;
      RECT 16.945 4.105 17.135 4.295 ;
    LAYER Metal2 ;
      RECT 16.94 0.695 17.14 1.16 ;
      RECT 0.575 0.74 3.745 0.94 ;
      RECT 5.375 0.74 8.545 0.94 ;
      RECT 8.78 0.74 9.505 0.94 ;
      RECT 11.135 0.74 15.265 0.94 ;
      RECT 15.5 0.74 16.66 0.94 ;
      RECT 3.5 0.94 3.7 1.16 ;
      RECT 8.78 0.94 8.98 1.16 ;
      RECT 15.5 0.94 15.7 1.16 ;
      RECT 16.46 0.94 16.66 1.58 ;
      RECT 3.5 1.16 8.98 1.36 ;
      RECT 9.26 1.16 14.785 1.36 ;
      RECT 15.02 1.16 15.7 1.36 ;
      RECT 16.94 1.16 19.585 1.36 ;
      RECT 9.26 1.36 9.46 1.58 ;
      RECT 15.02 1.36 15.22 1.58 ;
      RECT 15.98 1.535 16.18 2 ;
      RECT 7.34 1.58 9.46 1.78 ;
      RECT 11.18 1.58 15.22 1.78 ;
      RECT 16.46 1.58 19.06 1.78 ;
      RECT 7.34 1.78 7.54 3.68 ;
      RECT 11.18 1.78 11.38 2 ;
      RECT 18.86 1.78 19.06 2 ;
      RECT 8.735 2 11.425 2.2 ;
      RECT 15.98 2 18.58 2.2 ;
      RECT 18.86 2 19.585 2.2 ;
      RECT 18.38 2.2 18.58 2.84 ;
      RECT 6.86 2.375 7.06 3.26 ;
      RECT 13.1 2.42 14.305 2.62 ;
      RECT 13.1 2.62 13.3 2.84 ;
      RECT 4.46 2.795 4.66 3.68 ;
      RECT 14.54 2.795 14.74 3.26 ;
      RECT 7.775 2.84 9.505 3.04 ;
      RECT 10.175 2.84 13.3 3.04 ;
      RECT 18.38 2.84 19.105 3.04 ;
      RECT 5.375 3.26 7.105 3.46 ;
      RECT 12.095 3.26 13.825 3.46 ;
      RECT 14.54 3.26 18.145 3.46 ;
      RECT 13.58 3.46 13.78 3.68 ;
      RECT 0.575 3.68 3.745 3.88 ;
      RECT 4.46 3.68 10.465 3.88 ;
      RECT 13.58 3.68 19.585 3.88 ;
      RECT 3.5 3.88 3.7 4.1 ;
      RECT 10.22 3.88 10.42 4.1 ;
      RECT 3.5 4.1 9.505 4.3 ;
      RECT 10.22 4.1 17.185 4.3 ;
  END
END PULSEGEN_X1
END LIBRARY
