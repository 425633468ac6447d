* ----------------------------------------------------------------------
* pair_layout.spice
* Differential pair as a layout netlist
* ----------------------------------------------------------------------

.subckt pair DP DN OP ON TAIL VSS
M0 OP DP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
M1 ON DN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
