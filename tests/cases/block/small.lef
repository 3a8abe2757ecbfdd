VERSION 5.8 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite
MACRO cell_a
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END cell_b
MACRO fill_x
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
END fill_x
END LIBRARY
