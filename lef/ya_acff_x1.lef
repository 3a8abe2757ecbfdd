# ya_acff_x1: written by yardcells.views from the drawn layout; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ya_acff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ya_acff_x1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.169 ;
    PORT
      LAYER Metal1 ;
        RECT 15.875 1.55 16.035 2.86 ;
        RECT 15.28 2.86 16.035 3.02 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247 ;
    PORT
      LAYER Metal1 ;
        RECT 8.08 1.18 12.835 1.34 ;
        RECT 12.835 1.18 12.995 1.81 ;
        RECT 8.08 1.34 8.24 1.76 ;
        RECT 10.82 1.34 10.98 1.81 ;
        RECT 4.92 1.55 5.08 1.76 ;
        RECT 7.175 1.55 7.335 1.6 ;
        RECT 5.08 1.6 5.855 1.76 ;
        RECT 5.855 1.6 6.015 2.02 ;
        RECT 7.175 1.6 8.08 1.76 ;
        RECT 4.92 1.76 5.08 1.81 ;
        RECT 7.175 1.76 7.335 2.18 ;
        RECT 5.855 2.02 7.175 2.18 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7905 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.13 0.34 2.34 ;
        RECT 0.34 1.18 1.04 1.34 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.205 2.02 3.365 3.56 ;
        RECT 5.175 2.39 5.335 2.65 ;
        RECT 8.08 2.39 8.24 2.6 ;
        RECT 16.215 2.39 16.375 3.56 ;
        RECT 4.92 2.44 5.175 2.65 ;
        RECT 8.24 2.44 8.645 2.6 ;
        RECT 8.08 2.6 8.24 2.65 ;
        RECT 8.485 2.6 8.645 3.56 ;
        RECT 4.92 2.65 5.08 3.56 ;
        RECT 1.15 2.81 1.31 3.56 ;
        RECT 14.86 2.81 15.02 3.56 ;
        RECT 0 3.56 16.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 1.15 0.22 1.31 0.98 ;
        RECT 1.83 0.22 1.99 0.76 ;
        RECT 9.445 0.22 9.605 0.71 ;
        RECT 13.685 0.22 13.845 0.97 ;
        RECT 15.535 0.22 15.695 0.97 ;
        RECT 9.445 0.71 9.7 0.92 ;
        RECT 9.7 0.71 9.86 0.97 ;
        RECT 1.83 0.76 2.17 0.92 ;
        RECT 2.17 0.76 2.33 1.13 ;
        RECT 2.17 1.13 2.5 1.34 ;
        RECT 2.34 1.34 2.5 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.08 0.71 8.24 0.76 ;
      RECT 11.845 0.71 12.005 0.97 ;
      RECT 12.58 0.71 12.74 0.76 ;
      RECT 13.09 0.71 13.25 0.97 ;
      RECT 8.975 0.735 9.265 0.945 ;
      RECT 10.415 0.735 10.705 0.76 ;
      RECT 3.845 0.76 5.515 0.92 ;
      RECT 5.515 0.76 5.675 1.18 ;
      RECT 6.835 0.76 8.975 0.92 ;
      RECT 10.415 0.76 11.845 0.92 ;
      RECT 12.58 0.76 13.09 0.92 ;
      RECT 3.845 0.92 4.005 2.02 ;
      RECT 6.835 0.92 6.995 1.6 ;
      RECT 8.08 0.92 8.24 0.97 ;
      RECT 10.415 0.92 10.705 0.945 ;
      RECT 12.58 0.92 12.74 0.97 ;
      RECT 1.83 1.13 1.99 2.02 ;
      RECT 3.205 1.13 3.365 1.18 ;
      RECT 4.24 1.13 4.4 1.81 ;
      RECT 5.175 1.13 5.335 1.39 ;
      RECT 6.495 1.13 6.655 1.39 ;
      RECT 14.86 1.13 15.02 1.39 ;
      RECT 16.215 1.13 16.375 1.39 ;
      RECT 2.735 1.155 3.025 1.18 ;
      RECT 2.735 1.18 3.845 1.34 ;
      RECT 4.58 1.18 5.175 1.34 ;
      RECT 5.515 1.18 6.495 1.34 ;
      RECT 14.22 1.18 14.86 1.34 ;
      RECT 15.535 1.18 16.215 1.34 ;
      RECT 2.735 1.34 3.025 1.365 ;
      RECT 3.205 1.34 3.365 1.39 ;
      RECT 4.58 1.34 4.74 2.18 ;
      RECT 14.22 1.34 14.38 2.18 ;
      RECT 15.535 1.34 15.695 2.34 ;
      RECT 0.52 1.55 0.68 1.6 ;
      RECT 1.49 1.55 1.65 2.86 ;
      RECT 2.8 1.55 2.96 1.6 ;
      RECT 3.45 1.55 3.61 1.81 ;
      RECT 6.25 1.55 6.41 1.6 ;
      RECT 8.485 1.55 8.645 2.02 ;
      RECT 9.445 1.55 9.605 1.76 ;
      RECT 11.845 1.55 12.005 1.6 ;
      RECT 12.325 1.55 12.485 2.02 ;
      RECT 13.345 1.55 13.505 1.6 ;
      RECT 13.825 1.55 13.985 1.81 ;
      RECT 14.615 1.55 14.775 1.6 ;
      RECT 15.28 1.55 15.535 1.81 ;
      RECT 11.375 1.575 11.665 1.6 ;
      RECT 0.52 1.6 1.49 1.76 ;
      RECT 2.8 1.6 3.45 1.76 ;
      RECT 6.25 1.6 6.41 1.81 ;
      RECT 6.41 1.6 6.995 1.76 ;
      RECT 9.605 1.6 10.48 1.76 ;
      RECT 10.48 1.6 10.64 2.02 ;
      RECT 11.375 1.6 12.325 1.76 ;
      RECT 13.345 1.6 13.825 1.76 ;
      RECT 14.615 1.6 15.28 1.76 ;
      RECT 0.52 1.76 0.68 1.81 ;
      RECT 2.8 1.76 2.96 2.18 ;
      RECT 9.445 1.76 9.605 1.81 ;
      RECT 11.375 1.76 11.665 1.785 ;
      RECT 11.845 1.76 12.005 1.81 ;
      RECT 13.345 1.76 13.505 2.02 ;
      RECT 14.615 1.76 14.775 1.81 ;
      RECT 1.83 2.02 1.99 2.34 ;
      RECT 1.99 2.02 2.8 2.18 ;
      RECT 3.845 2.02 4.24 2.18 ;
      RECT 4.24 2.02 4.4 2.34 ;
      RECT 4.74 2.02 5.515 2.18 ;
      RECT 5.515 2.02 5.675 2.44 ;
      RECT 7.6 2.02 9.445 2.18 ;
      RECT 9.445 2.02 9.86 2.44 ;
      RECT 10.48 2.02 11.845 2.18 ;
      RECT 11.845 2.02 12.005 2.86 ;
      RECT 12.325 2.02 12.58 2.18 ;
      RECT 12.58 2.02 12.74 2.34 ;
      RECT 13.09 2.02 13.25 2.34 ;
      RECT 13.25 2.02 13.505 2.18 ;
      RECT 13.685 2.02 13.845 2.34 ;
      RECT 13.845 2.02 14.22 2.18 ;
      RECT 7.6 2.18 7.76 2.6 ;
      RECT 6.495 2.39 6.655 2.44 ;
      RECT 9.04 2.39 9.2 2.415 ;
      RECT 2.735 2.415 3.025 2.625 ;
      RECT 8.975 2.415 9.265 2.625 ;
      RECT 10.415 2.415 10.705 2.625 ;
      RECT 2.17 2.44 2.735 2.6 ;
      RECT 5.515 2.44 7.6 2.6 ;
      RECT 9.445 2.44 10.415 2.6 ;
      RECT 2.17 2.6 2.33 3.02 ;
      RECT 6.495 2.6 6.655 2.65 ;
      RECT 9.04 2.625 9.2 2.86 ;
      RECT 13.685 2.81 13.845 3.07 ;
      RECT 11.375 2.835 11.665 3.045 ;
      RECT 1.49 2.86 2.17 3.02 ;
      RECT 9.04 2.86 11.375 3.02 ;
      RECT 11.845 2.86 13.685 3.02 ;
    LAYER Metal2 ;
      RECT 9.02 0.695 9.22 2.665 ;
      RECT 10.46 0.695 10.66 2.665 ;
      RECT 2.78 1.115 2.98 2.665 ;
      RECT 11.42 1.535 11.62 3.085 ;
  END
END ya_acff_x1

END LIBRARY
