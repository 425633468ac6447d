* ----------------------------------------------------------------------
* tap.cdl
* Tie cell schematic
* ----------------------------------------------------------------------

.SUBCKT tap VDD VSS VBIAS
.ENDS
