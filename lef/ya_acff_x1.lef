# ya_acff_x1: written by yardcells.views from the drawn layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ya_acff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ya_acff_x1 0 0 ;
  SIZE 18.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.55 0.68 1.6 ;
        RECT 1.36 1.55 1.52 1.81 ;
        RECT 0.52 1.6 1.36 1.76 ;
        RECT 1.52 1.6 1.67 1.81 ;
        RECT 1.67 1.6 1.83 2.34 ;
        RECT 0.52 1.76 0.68 1.81 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.325 ;
    PORT
      LAYER Metal1 ;
        RECT 10.34 0.76 14.36 0.92 ;
        RECT 14.36 0.76 14.52 1.81 ;
        RECT 10.34 0.92 10.5 1.76 ;
        RECT 11.705 0.92 11.865 1.81 ;
        RECT 2.635 1.18 4.155 1.34 ;
        RECT 4.155 1.18 4.315 2.02 ;
        RECT 2.635 1.34 2.795 1.81 ;
        RECT 2.01 1.55 2.17 1.6 ;
        RECT 8.56 1.55 8.72 1.6 ;
        RECT 2.01 1.6 2.635 1.76 ;
        RECT 7.525 1.6 10.34 1.76 ;
        RECT 2.01 1.76 2.17 1.81 ;
        RECT 7.525 1.76 7.685 2.18 ;
        RECT 8.56 1.76 8.72 1.81 ;
        RECT 4.155 2.02 7.525 2.18 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 ;
    PORT
      LAYER Metal1 ;
        RECT 17.785 0.72 17.945 1.18 ;
        RECT 17.785 1.18 18.38 1.34 ;
        RECT 18.38 1.18 18.54 2.18 ;
        RECT 17.785 1.34 17.945 1.39 ;
        RECT 17.785 2.02 18.38 2.18 ;
        RECT 17.785 2.18 17.945 3.07 ;
        RECT 16.24 2.44 17.785 2.6 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 12.045 2.02 13.445 2.18 ;
        RECT 12.045 2.18 12.205 2.34 ;
        RECT 13.285 2.18 13.445 3.56 ;
        RECT 0.18 2.38 0.34 3.56 ;
        RECT 5.04 2.78 5.2 3.56 ;
        RECT 11.365 2.78 11.525 3.56 ;
        RECT 17.275 2.81 17.435 3.56 ;
        RECT 0 3.56 18.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.88 0.22 1.04 1.18 ;
        RECT 6.64 0.22 6.8 0.97 ;
        RECT 10 0.22 10.16 1.34 ;
        RECT 16.635 0.22 16.795 0.92 ;
        RECT 18.38 0.22 18.54 0.98 ;
        RECT 16.24 0.76 16.635 0.92 ;
        RECT 16.24 0.92 16.4 1.18 ;
        RECT 15.72 1.13 15.88 1.18 ;
        RECT 2.295 1.16 2.455 1.42 ;
        RECT 8.965 1.16 9.125 1.18 ;
        RECT 0.88 1.18 2.295 1.34 ;
        RECT 8.965 1.18 9.125 1.42 ;
        RECT 9.125 1.18 10 1.34 ;
        RECT 15.72 1.18 15.88 1.39 ;
        RECT 15.88 1.18 16.4 1.34 ;
        RECT 0.88 1.34 1.04 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.67 0.71 1.83 0.76 ;
      RECT 2.975 0.71 3.135 0.97 ;
      RECT 7.86 0.71 8.02 0.76 ;
      RECT 9.52 0.71 9.68 0.97 ;
      RECT 3.695 0.735 3.985 0.92 ;
      RECT 1.67 0.76 2.975 0.92 ;
      RECT 3.985 0.76 5.68 0.92 ;
      RECT 5.68 0.76 5.84 1.18 ;
      RECT 7.86 0.76 9.52 0.92 ;
      RECT 1.67 0.92 1.83 0.97 ;
      RECT 3.695 0.92 3.985 0.945 ;
      RECT 7.86 0.92 8.02 0.97 ;
      RECT 0.18 1.13 0.34 2.18 ;
      RECT 5.04 1.13 5.2 1.39 ;
      RECT 11.365 1.13 11.525 1.39 ;
      RECT 12.045 1.13 12.205 1.6 ;
      RECT 14.02 1.13 14.18 1.39 ;
      RECT 14.7 1.13 14.86 1.34 ;
      RECT 17.275 1.13 17.435 1.39 ;
      RECT 4.655 1.155 5.04 1.365 ;
      RECT 6.575 1.155 6.865 1.18 ;
      RECT 8.495 1.155 8.785 1.365 ;
      RECT 10.895 1.155 11.185 1.18 ;
      RECT 12.815 1.155 13.105 1.18 ;
      RECT 5.68 1.18 6.085 1.34 ;
      RECT 6.085 1.18 6.245 1.6 ;
      RECT 6.575 1.18 8.495 1.34 ;
      RECT 10.895 1.18 11.365 1.34 ;
      RECT 12.815 1.18 14.02 1.34 ;
      RECT 14.86 1.18 15.38 1.34 ;
      RECT 15.38 1.18 15.54 1.6 ;
      RECT 16.635 1.18 17.275 1.34 ;
      RECT 6.575 1.34 6.865 1.365 ;
      RECT 10.895 1.34 11.185 1.365 ;
      RECT 12.815 1.34 13.105 1.365 ;
      RECT 14.7 1.34 14.86 2.18 ;
      RECT 16.635 1.34 16.795 2.18 ;
      RECT 3.76 1.55 3.92 1.81 ;
      RECT 4.72 1.55 4.88 1.6 ;
      RECT 5.68 1.55 5.84 1.81 ;
      RECT 7.12 1.55 7.28 1.81 ;
      RECT 10.96 1.55 11.12 2.02 ;
      RECT 12.88 1.55 13.04 1.81 ;
      RECT 13.68 1.55 13.84 2.86 ;
      RECT 15.04 1.55 15.2 2.02 ;
      RECT 16.24 1.55 16.4 1.81 ;
      RECT 17.03 1.55 17.19 1.6 ;
      RECT 17.53 1.55 17.69 1.6 ;
      RECT 18.04 1.55 18.2 1.81 ;
      RECT 5.615 1.575 5.68 1.785 ;
      RECT 5.84 1.575 5.905 1.785 ;
      RECT 7.055 1.575 7.12 1.785 ;
      RECT 7.28 1.575 7.345 1.785 ;
      RECT 2.975 1.6 3.76 1.76 ;
      RECT 4.72 1.6 5.615 1.76 ;
      RECT 6.085 1.6 7.055 1.76 ;
      RECT 12.045 1.6 12.88 1.76 ;
      RECT 15.38 1.6 16.24 1.76 ;
      RECT 17.03 1.6 18.04 1.76 ;
      RECT 2.975 1.76 3.135 2.44 ;
      RECT 4.72 1.76 4.88 1.81 ;
      RECT 17.03 1.76 17.19 1.81 ;
      RECT 17.53 1.76 17.69 1.81 ;
      RECT 8.495 1.995 8.785 2.02 ;
      RECT 0.34 2.02 0.88 2.18 ;
      RECT 0.88 2.02 1.04 2.44 ;
      RECT 8.495 2.02 11.365 2.18 ;
      RECT 11.365 2.02 11.525 2.6 ;
      RECT 14.02 2.02 14.18 2.34 ;
      RECT 14.18 2.02 14.7 2.18 ;
      RECT 15.04 2.02 16.635 2.18 ;
      RECT 8.495 2.18 8.785 2.205 ;
      RECT 8.965 2.18 9.125 2.34 ;
      RECT 15.04 2.18 15.2 3.02 ;
      RECT 15.72 2.18 15.88 2.34 ;
      RECT 2.295 2.23 2.455 2.44 ;
      RECT 7.86 2.23 8.02 2.6 ;
      RECT 6.64 2.39 6.8 2.65 ;
      RECT 9.52 2.39 9.68 2.44 ;
      RECT 3.625 2.415 4.055 2.625 ;
      RECT 4.655 2.415 4.945 2.44 ;
      RECT 6.575 2.415 6.64 2.625 ;
      RECT 6.8 2.415 6.865 2.625 ;
      RECT 7.055 2.415 7.345 2.44 ;
      RECT 10.895 2.415 11.185 2.625 ;
      RECT 0.88 2.44 1.36 2.6 ;
      RECT 1.36 2.44 1.52 2.86 ;
      RECT 2.295 2.44 3.135 2.6 ;
      RECT 4.655 2.44 6.575 2.6 ;
      RECT 7.055 2.44 7.345 2.625 ;
      RECT 7.345 2.44 7.86 2.6 ;
      RECT 9.52 2.44 10.895 2.6 ;
      RECT 11.525 2.44 11.865 2.6 ;
      RECT 0.88 2.6 1.04 2.64 ;
      RECT 4.655 2.6 4.945 2.625 ;
      RECT 9.52 2.6 9.68 3.04 ;
      RECT 11.705 2.6 11.865 2.86 ;
      RECT 3.76 2.625 3.92 3.02 ;
      RECT 5.615 2.835 5.905 2.86 ;
      RECT 12.815 2.835 13.105 3.045 ;
      RECT 1.36 2.86 3.76 3.02 ;
      RECT 5.615 2.86 9.52 3.02 ;
      RECT 11.705 2.86 12.815 3.02 ;
      RECT 13.68 2.86 15.04 3.02 ;
      RECT 5.615 3.02 5.905 3.045 ;
    LAYER Metal2 ;
      RECT 3.74 0.695 3.94 2.665 ;
      RECT 4.7 1.115 4.9 2.665 ;
      RECT 6.62 1.115 6.82 2.665 ;
      RECT 8.54 1.115 8.74 2.245 ;
      RECT 10.94 1.115 11.14 2.665 ;
      RECT 12.86 1.115 13.06 3.085 ;
      RECT 5.66 1.535 5.86 3.085 ;
      RECT 7.1 1.535 7.3 2.665 ;
  END
END ya_acff_x1

END LIBRARY
