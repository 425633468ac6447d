# ----------------------------------------------------------------------
# notched_rail.lef
# Cell LEF whose VSS rail has two notches
# ----------------------------------------------------------------------
# The VSS pin of the first cml_lat_x1 layout, notched over its clock drains

VERSION 5.7 ;
MACRO notched_rail
  CLASS CORE ;
  FOREIGN notched_rail ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.040 BY 11.340 ;
  SYMMETRY X Y ;
  SITE CmlSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 8.930 1.260 9.190 2.430 ;
        RECT 9.950 1.260 10.210 2.430 ;
        RECT 10.970 1.260 11.230 2.430 ;
        RECT 0.000 1.070 9.440 1.260 ;
        RECT 9.700 1.070 10.460 1.260 ;
        RECT 10.720 1.070 23.040 1.260 ;
        RECT 0.000 0.000 23.040 1.070 ;
    END
  END VSS
END notched_rail

END LIBRARY
