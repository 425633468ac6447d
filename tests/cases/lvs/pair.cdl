* ----------------------------------------------------------------------
* pair.cdl
* Differential pair schematic
* ----------------------------------------------------------------------

.SUBCKT pair DP DN OP ON TAIL VSS
MN1 OP DP TAIL VSS sg13_lv_nmos W=2u L=0.13u ng=1
MN2 ON DN TAIL VSS sg13_lv_nmos W=2u L=0.13u ng=1
.ENDS
