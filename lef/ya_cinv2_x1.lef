# ya_cinv2_x1: written by yardcells.views from the drawn layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ya_cinv2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ya_cinv2_x1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 1.55 0.595 2.02 ;
        RECT 0.4 2.02 1.04 2.18 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.76 1.52 0.92 ;
        RECT 0.915 0.92 1.075 1.81 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9858 ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 1.13 1.52 3.07 ;
        RECT 0.88 2.44 1.36 2.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.39 0.34 3.56 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.18 0.22 0.34 1.39 ;
    END
  END VSS
END ya_cinv2_x1

END LIBRARY
