VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO AOI21_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN AOI21_X1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.55 1.04 1.575 ;
        RECT 0.575 1.575 1.04 1.785 ;
        RECT 0.88 1.785 1.04 3.07 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 1.55 1.76 2.415 ;
        RECT 1.535 2.415 1.825 2.625 ;
        RECT 1.6 2.625 1.76 3.07 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 1.55 2.48 1.575 ;
        RECT 2.015 1.575 2.48 1.785 ;
        RECT 2.32 1.785 2.48 3.07 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.884 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 0.55 0.785 0.76 ;
        RECT 2.575 0.55 2.735 0.735 ;
        RECT 1.055 0.735 1.345 0.76 ;
        RECT 2.495 0.735 2.785 0.76 ;
        RECT 0.625 0.76 1.345 0.92 ;
        RECT 2.495 0.76 2.96 0.945 ;
        RECT 0.625 0.92 0.785 1.15 ;
        RECT 1.055 0.92 1.345 0.945 ;
        RECT 2.575 0.945 2.96 1.15 ;
        RECT 2.8 1.15 2.96 3.255 ;
        RECT 2.495 3.255 2.96 3.44 ;
        RECT 2.495 3.44 2.785 3.465 ;
        RECT 2.56 3.465 2.735 3.86 ;
        RECT 2.575 3.86 2.735 4.47 ;
      LAYER Metal2 ;
        RECT 1.055 0.74 2.785 0.94 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.24 3.53 1.4 4.82 ;
        RECT 0 4.82 3.36 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.96 0.22 2.12 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.625 3.53 0.785 3.675 ;
      RECT 1.96 3.53 2.12 3.675 ;
      RECT 0.575 3.675 0.865 3.885 ;
      RECT 1.96 3.675 2.305 3.885 ;
      RECT 0.625 3.885 0.785 4.47 ;
      RECT 1.96 3.885 2.12 4.47 ;
    LAYER Via1 ;
      RECT 1.105 0.745 1.295 0.935 ;
      RECT 2.545 0.745 2.735 0.935 ;
      RECT 0.625 3.685 0.815 3.875 ;
      RECT 2.065 3.685 2.255 3.875 ;
    LAYER Metal2 ;
      RECT 0.575 3.68 2.305 3.88 ;
  END
END AOI21_X1
END LIBRARY
