# ----------------------------------------------------------------------
# vulpine_cml_site.lef
# CmlSite row site of the vulpine-cml cells
# ----------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CmlSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 11.340 ;
END CmlSite

END LIBRARY
