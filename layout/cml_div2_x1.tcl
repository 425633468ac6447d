# ----------------------------------------------------------------------
# cml_div2_x1.tcl
# CML static divide-by-2, master and slave latches side by side
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] cml_frame.tcl]
source [file join [file dirname [info script]] latch floorplan.tcl]

# The master is the latch as drawn in cml_lat_x1, with its tracking clock
# on CKN.  The slave is the same latch one latch width to the right, with
# its clock gate pins turned to face the master, so that both clock nets
# run between the two clock pairs.
set latch_width $width
set cell_width  [expr {2 * $latch_width}]
set slave_x     $latch_width

cml_frame cml_div2_x1 $cell_width
rect nwell 0 $nwell_bottom $cell_width $nwell_top

set x_shift 0
set clock_pads right
source [file join [file dirname [info script]] latch devices.tcl]

set x_shift $slave_x
set clock_pads left
source [file join [file dirname [info script]] latch devices.tcl]
set x_shift 0

# ----------------------------------------------------------------------
# Metal2 between the latches
# ----------------------------------------------------------------------

# Tracks, 0.20 um wide: the slave's QP to the master's DN under the
# clock nets, and over the PMOS loads MP to the slave's DP, MN to its DN
# and QN to the master's DP, each higher track crossing the columns that
# end below it
set low_tracks  {qp 0.62 ckp 1.04 ckn 1.46}
set high_tracks {mp 9.00 mn 9.42 qn 9.84}

set track_width 0.20

proc m2_track {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.10}] $y [expr {max($x1, $x2) + 0.10}] \
        [expr {$y + $::track_width}]
}

proc m2_column {x y1 y2} {
    rect m2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2
}

# Gate contacts' Metal2 ends 0.15 um past the contact centre
set far_pad  [expr {$pair_y - 0.79 + $strap_width / 2 - 0.15}]
set near_pad [expr {$pair_y - 0.34 + $strap_width / 2 - 0.15}]

set master_dp $dp_x
set master_dn $dn_x
set master_mn $qn_x
set master_mp $qp_x
set slave_dp  [expr {$slave_x + $dp_x}]
set slave_dn  [expr {$slave_x + $dn_x}]
set slave_qn  [expr {$slave_x + $qn_x}]
set slave_qp  [expr {$slave_x + $qp_x}]

dict with low_tracks {}
dict with high_tracks {}

# QP of the slave to DN of the master
m2_track $slave_qp $master_dn $qp
m2_column $slave_qp $qp [expr {$lead_y + 0.13 + 0.15}]
m2_column $master_dn $qp [expr {$near_pad + 0.30}]

# MP to DP of the slave, MN to DN of the slave, QN to DP of the master
m2_track $master_mp $slave_dp $mp
m2_column $master_mp $far_pad [expr {$mp + $track_width}]
m2_column $slave_dp $far_pad [expr {$mp + $track_width}]
m2_track $master_mn $slave_dn $mn
m2_column $master_mn $near_pad [expr {$mn + $track_width}]
m2_column $slave_dn $near_pad [expr {$mn + $track_width}]
m2_track $slave_qn $master_dp $qn
m2_column $slave_qn $near_pad [expr {$qn + $track_width}]
m2_column $master_dp $far_pad [expr {$qn + $track_width}]

# Clock nets: CKP holds the master and opens the slave, CKN the reverse
set near_clock [expr {$clock_top + 0.18 + $strap_width / 2}]
set far_clock  [expr {$clock_top + 0.63 + $strap_width / 2}]
set slave_track_pad [expr {$slave_x + $left_near_x}]
set slave_hold_pad  [expr {$slave_x + $left_far_x}]
set pin_top 8.40
m2_track $ckn_x $slave_track_pad $ckp
m2_column $ckn_x $ckp $pin_top
m2_column $slave_track_pad $ckp $near_clock
m2_track $ckp_x $slave_hold_pad $ckn
m2_column $ckp_x $ckn $pin_top
m2_column $slave_hold_pad $ckn $far_clock

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

set index 1
foreach {name x bottom top class} [list \
        CKP $ckn_x    $ckp           $pin_top                input \
        CKN $ckp_x    $ckn           $pin_top                input \
        QP  $slave_qp $qp            [expr {$lead_y + 0.28}] output \
        QN  $slave_qn $near_pad      [expr {$qn + $track_width}]     output] {
    pin_label $name m2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] $top $index $class signal
    incr index
}
cml_supply_ports $cell_width $index

cml_save cml_div2_x1
