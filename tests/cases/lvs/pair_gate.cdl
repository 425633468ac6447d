* ----------------------------------------------------------------------
* pair_gate.cdl
* Differential pair with both gates on DP
* ----------------------------------------------------------------------

.SUBCKT pair DP DN OP ON TAIL VSS
MN1 OP DP TAIL VSS sg13_lv_nmos W=2u L=0.13u ng=1
MN2 ON DP TAIL VSS sg13_lv_nmos W=2u L=0.13u ng=1
.ENDS
