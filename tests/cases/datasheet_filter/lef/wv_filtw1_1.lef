VERSION 5.8 ;

MACRO wv_filtw1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SITE CoreSite ;
END wv_filtw1_1

END LIBRARY
