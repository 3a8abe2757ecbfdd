VERSION 5.7 ;
SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.5 BY 4.0 ;
END CoreSite
END LIBRARY
