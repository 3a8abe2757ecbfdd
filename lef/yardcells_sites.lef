# written by yardcells.views; do not edit
VERSION 5.7 ;

SITE ya_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END ya_dh

END LIBRARY
