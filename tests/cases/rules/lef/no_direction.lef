VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.005 ;

LAYER Cont
  TYPE CUT ;
  SPACING 0.2 ;
  WIDTH 0.15 ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.4 ;
  OFFSET 0.2 ;
  WIDTH 0.15 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.17 0.17
  WIDTH 0.30 0.17 0.25 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  SPACING 0.25 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  PITCH 0.5 ;
  OFFSET 0.0 ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.4 ;
  OFFSET 0.0 ;
  WIDTH 0.2 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.25 0.25 ;
  SPACING 0.3 ;
END Metal3

LAYER Metal4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.5 ;
  OFFSET 0.0 ;
  WIDTH 0.2 ;
  SPACING 0.2 ;
END Metal4

LAYER Metal5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.4 ;
  OFFSET 0.0 ;
  WIDTH 0.2 ;
  SPACING 0.3 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.25 0.25 ;
END Metal5

Via Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.15 -0.1 0.15 0.1 ;
  LAYER Via1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Metal2 ;
    RECT -0.1 -0.15 0.1 0.15 ;
END Via1_XX

END LIBRARY
