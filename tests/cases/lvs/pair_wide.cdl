* ----------------------------------------------------------------------
* pair_wide.cdl
* Differential pair drawn 3 um wide
* ----------------------------------------------------------------------

.SUBCKT pair DP DN OP ON TAIL VSS
MN1 OP DP TAIL VSS sg13_lv_nmos W=3u L=0.13u ng=1
MN2 ON DN TAIL VSS sg13_lv_nmos W=3u L=0.13u ng=1
.ENDS
