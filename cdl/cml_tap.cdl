* ----------------------------------------------------------------------
* cml_tap.cdl
* Substrate and well tie, row end
* ----------------------------------------------------------------------

.SUBCKT cml_tap VDD VSS VBIAS
.ENDS
