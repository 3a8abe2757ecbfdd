# ya_acff_x1: written by yardcells.views from the drawn layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ya_acff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ya_acff_x1 0 0 ;
  SIZE 19.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.234 ;
    PORT
      LAYER Metal1 ;
        RECT 15.175 1.18 16.605 1.34 ;
        RECT 15.175 1.34 15.335 2.18 ;
        RECT 16.445 1.34 16.605 2.86 ;
        RECT 12.325 1.55 12.485 1.76 ;
        RECT 18.885 1.55 19.045 3.02 ;
        RECT 12.485 1.6 13.36 1.76 ;
        RECT 13.36 1.6 13.52 2.02 ;
        RECT 12.325 1.76 12.485 1.81 ;
        RECT 13.36 2.02 15.175 2.18 ;
        RECT 14.78 2.18 14.94 2.34 ;
        RECT 16.445 2.86 18.885 3.02 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.325 ;
    PORT
      LAYER Metal1 ;
        RECT 3.74 0.76 7.6 0.92 ;
        RECT 7.6 0.76 7.76 1.18 ;
        RECT 3.74 0.92 3.9 1.81 ;
        RECT 5.945 0.92 6.105 1.81 ;
        RECT 8.975 1.155 9.265 1.365 ;
        RECT 7.6 1.18 8.975 1.34 ;
        RECT 8.08 1.34 8.24 1.81 ;
        RECT 13.7 1.55 13.86 1.6 ;
        RECT 16.05 1.55 16.21 3.02 ;
        RECT 16.84 1.55 17 1.6 ;
        RECT 17.41 1.55 17.57 1.81 ;
        RECT 14.255 1.575 14.545 1.785 ;
        RECT 13.7 1.6 14.255 1.76 ;
        RECT 16.84 1.6 17.41 1.76 ;
        RECT 13.7 1.76 13.86 1.81 ;
        RECT 16.84 1.76 17 1.81 ;
        RECT 8.975 1.995 9.265 2.02 ;
        RECT 11.855 1.995 12.145 2.205 ;
        RECT 8.975 2.02 11.855 2.18 ;
        RECT 8.975 2.18 9.265 2.205 ;
        RECT 14.185 2.415 14.615 2.625 ;
        RECT 14.32 2.625 14.48 2.86 ;
        RECT 11.855 2.835 12.145 2.86 ;
        RECT 11.855 2.86 12.145 3.045 ;
        RECT 12.145 2.86 16.05 3.02 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8277 ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.13 1.04 2.34 ;
        RECT 0.4 2.02 0.88 2.18 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.02 1.55 3.56 ;
        RECT 5.605 2.02 5.765 2.44 ;
        RECT 19.225 2.38 19.385 3.56 ;
        RECT 0.18 2.39 0.34 3.56 ;
        RECT 6.285 2.39 6.445 2.65 ;
        RECT 4.76 2.44 6.285 2.6 ;
        RECT 4.76 2.6 4.92 3.56 ;
        RECT 11.365 2.78 11.525 3.56 ;
        RECT 0 3.56 19.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.68 0.22 ;
        RECT 0.18 0.22 0.34 1.39 ;
        RECT 2.07 0.22 2.23 0.76 ;
        RECT 10.405 0.22 10.565 1.34 ;
        RECT 12.325 0.22 12.485 0.71 ;
        RECT 18.205 0.22 18.365 1.39 ;
        RECT 12.325 0.71 12.58 0.92 ;
        RECT 12.58 0.71 12.74 0.97 ;
        RECT 2.07 0.76 2.485 0.92 ;
        RECT 2.325 0.92 2.485 1.39 ;
        RECT 9.445 1.16 9.605 1.18 ;
        RECT 17.125 1.16 17.285 1.18 ;
        RECT 9.445 1.18 9.605 1.42 ;
        RECT 9.605 1.18 10.405 1.34 ;
        RECT 17.125 1.18 18.205 1.34 ;
        RECT 17.125 1.34 17.285 1.42 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.94 0.71 8.1 0.76 ;
      RECT 11.365 0.71 11.525 1.39 ;
      RECT 14.78 0.71 14.94 0.97 ;
      RECT 15.57 0.71 15.73 0.76 ;
      RECT 17.695 0.71 17.855 0.97 ;
      RECT 9.935 0.735 10.225 0.945 ;
      RECT 13.295 0.735 13.585 0.76 ;
      RECT 0.52 0.76 1.38 0.92 ;
      RECT 7.94 0.76 9.935 0.92 ;
      RECT 13.295 0.76 14.78 0.92 ;
      RECT 15.57 0.76 17.695 0.92 ;
      RECT 0.52 0.92 0.68 1.81 ;
      RECT 1.22 0.92 1.38 1.34 ;
      RECT 7.94 0.92 8.1 0.97 ;
      RECT 13.295 0.92 13.585 0.945 ;
      RECT 15.57 0.92 15.73 0.97 ;
      RECT 1.38 1.13 1.55 1.34 ;
      RECT 3.4 1.13 3.56 2.02 ;
      RECT 4.08 1.13 4.24 1.18 ;
      RECT 5.605 1.13 5.765 1.76 ;
      RECT 6.285 1.13 6.445 1.34 ;
      RECT 19.225 1.13 19.385 1.39 ;
      RECT 5.135 1.155 5.425 1.365 ;
      RECT 10.895 1.155 11.185 1.18 ;
      RECT 1.55 1.18 1.89 1.34 ;
      RECT 2.665 1.18 3.4 1.34 ;
      RECT 4.08 1.18 5.135 1.34 ;
      RECT 6.445 1.18 7.02 1.34 ;
      RECT 7.02 1.18 7.18 2.02 ;
      RECT 10.895 1.18 11.365 1.34 ;
      RECT 11.92 1.18 14.78 1.34 ;
      RECT 14.78 1.18 14.94 1.81 ;
      RECT 18.545 1.18 19.225 1.34 ;
      RECT 1.39 1.34 1.55 1.39 ;
      RECT 1.73 1.34 1.89 2.02 ;
      RECT 2.665 1.34 2.825 1.76 ;
      RECT 4.08 1.34 4.24 1.39 ;
      RECT 6.285 1.34 6.445 1.39 ;
      RECT 10.895 1.34 11.185 1.365 ;
      RECT 11.92 1.34 12.08 1.76 ;
      RECT 18.545 1.34 18.705 1.76 ;
      RECT 2.07 1.55 2.23 1.6 ;
      RECT 3.06 1.55 3.22 2.86 ;
      RECT 4.76 1.55 4.92 1.6 ;
      RECT 6.625 1.55 6.785 2.86 ;
      RECT 10 1.55 10.16 1.81 ;
      RECT 10.96 1.55 11.12 1.6 ;
      RECT 15.57 1.55 15.73 2.34 ;
      RECT 17.95 1.55 18.11 1.6 ;
      RECT 2.07 1.6 2.23 1.81 ;
      RECT 2.23 1.6 2.665 1.76 ;
      RECT 4.76 1.6 4.92 2.02 ;
      RECT 4.92 1.6 5.605 1.76 ;
      RECT 8.475 1.6 10 1.76 ;
      RECT 10.96 1.6 11.12 1.81 ;
      RECT 11.12 1.6 11.92 1.76 ;
      RECT 17.95 1.6 18.11 2.38 ;
      RECT 18.11 1.6 18.545 1.76 ;
      RECT 8.475 1.76 8.635 2.18 ;
      RECT 1.73 2.02 3.06 2.18 ;
      RECT 3.4 2.02 4.08 2.18 ;
      RECT 4.08 2.02 4.24 2.34 ;
      RECT 4.42 2.02 4.92 2.18 ;
      RECT 7.02 2.02 8.475 2.18 ;
      RECT 12.325 2.02 12.74 2.44 ;
      RECT 2.325 2.18 2.485 2.34 ;
      RECT 4.42 2.18 4.58 2.86 ;
      RECT 7.94 2.18 8.1 2.34 ;
      RECT 17.125 2.23 17.285 2.44 ;
      RECT 17.95 2.38 18.365 2.44 ;
      RECT 9.445 2.39 9.605 2.44 ;
      RECT 13.295 2.415 13.585 2.625 ;
      RECT 9.445 2.44 13.295 2.6 ;
      RECT 17.125 2.44 18.205 2.6 ;
      RECT 18.205 2.44 18.365 2.64 ;
      RECT 9.445 2.6 9.605 3.04 ;
      RECT 5.135 2.835 5.425 2.86 ;
      RECT 9.935 2.835 10.225 2.86 ;
      RECT 10.895 2.835 11.185 3.045 ;
      RECT 3.06 2.86 4.58 3.02 ;
      RECT 5.135 2.86 9.445 3.02 ;
      RECT 9.935 2.86 10.895 3.02 ;
      RECT 5.135 3.02 5.425 3.045 ;
      RECT 9.935 3.02 10.225 3.045 ;
    LAYER Metal2 ;
      RECT 9.98 0.695 10.18 3.085 ;
      RECT 13.34 0.695 13.54 2.665 ;
      RECT 5.18 1.115 5.38 3.085 ;
      RECT 9.02 1.115 9.22 2.245 ;
      RECT 10.94 1.115 11.14 3.085 ;
      RECT 14.3 1.535 14.5 2.665 ;
      RECT 11.9 1.955 12.1 3.085 ;
  END
END ya_acff_x1

END LIBRARY
