VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TgSite ;
  PIN A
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
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.55 1.295 0.76 ;
        RECT 1.12 0.76 1.52 0.92 ;
        RECT 1.135 0.92 1.52 1.15 ;
        RECT 1.36 1.15 1.52 3.255 ;
        RECT 1.055 3.255 1.52 3.44 ;
        RECT 1.055 3.44 1.345 3.465 ;
        RECT 1.12 3.465 1.295 3.86 ;
        RECT 1.135 3.86 1.295 4.47 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 3.53 0.785 4.82 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.625 0.22 0.785 1.15 ;
    END
  END VSS
END INV_X1
END LIBRARY
