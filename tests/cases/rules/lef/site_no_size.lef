VERSION 5.7 ;
SITE CoreSite
  CLASS CORE ;
END CoreSite
END LIBRARY
