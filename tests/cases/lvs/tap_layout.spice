* ----------------------------------------------------------------------
* tap_layout.spice
* Tie cell as a layout netlist
* ----------------------------------------------------------------------

.subckt tap VDD VSS VBIAS
.ends
