# ----------------------------------------------------------------------
# cml_tap.tcl
# Substrate and well tie, row end
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] cml_frame.tcl]

set width 1.44

# the tap ends rows, so its tie strip stops short of both edges
cml_frame cml_tap $width 0.24

# n-well band with its tie under the VDD rail.  Magic's ntap is the
# deep n-well tie and writes nBuLay, so the plain nsd tie is used.
rect nwell 0 $nwell_bottom $width $nwell_top
rect nsd   0.24 10.31 1.20 10.75
rect nsc   0.31 10.38 1.13 10.68

cml_supply_ports $width 1
cml_save cml_tap
