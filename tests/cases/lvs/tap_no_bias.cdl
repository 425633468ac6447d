* ----------------------------------------------------------------------
* tap_no_bias.cdl
* Tie cell schematic without VBIAS
* ----------------------------------------------------------------------

.SUBCKT tap VDD VSS
.ENDS
