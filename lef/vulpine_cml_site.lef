VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CmlSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 11.340 ;
END CmlSite

END LIBRARY
