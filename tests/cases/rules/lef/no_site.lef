VERSION 5.7 ;
SITE OtherSite
  CLASS CORE ;
  SIZE 0.5 BY 4.0 ;
END OtherSite
END LIBRARY
