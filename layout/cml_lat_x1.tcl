# ----------------------------------------------------------------------
# cml_lat_x1.tcl
# Tail-less CML D latch, merged pairs, PMOS and rppd loads
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] cml_frame.tcl]

source [file join [file dirname [info script]] latch floorplan.tcl]

cml_frame cml_lat_x1 $width
rect nwell 0 $nwell_bottom $width $nwell_top

set clock_pads right
source [file join [file dirname [info script]] latch devices.tcl]

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

set index [signal_pins [list \
        DP  $dp_x  [expr {$pair_y - 0.89}]     input \
        DN  $dn_x  [expr {$pair_y - 0.44}]     input \
        CKP $ckp_x [expr {$clock_top + 0.53}]  input \
        CKN $ckn_x [expr {$clock_top + 0.08}]  input \
        QP  $qp_x  [expr {$pair_y - 0.89}]     output \
        QN  $qn_x  [expr {$pair_y - 0.44}]     output] $pin_top]
cml_supply_ports $width $index

cml_save cml_lat_x1
