VERSION 5.8 ;

MACRO wv_majnp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SITE CoreSite ;
END wv_majnp_1

END LIBRARY
