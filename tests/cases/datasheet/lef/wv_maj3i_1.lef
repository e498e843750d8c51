VERSION 5.8 ;

MACRO wv_maj3i_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SITE CoreSite ;
END wv_maj3i_1

END LIBRARY
