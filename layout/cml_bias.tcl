# ----------------------------------------------------------------------
# cml_bias.tcl
# Constant-density bias, reference and filtered rail
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] cml_frame.tcl]

# Sizes, as in cdl/cml_bias.cdl, in um
set ref_fingers  2
set ref_width    2.00
set ref_length   0.50
set cap_fingers  2
set cap_width    3.20
set cap_length   2.20
set res_width    0.50
set shift_piece  2.99
# the filter resistor is drawn as three equal pieces in series
set filter_length 4.40

set width        7.20
set side_margin  0.32
set head         0.28

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Every resistor body starts at body_x, so that the left heads' pSD and
# EXTBlock stay 0.19 um inside the edge, more than half of pSD.b and
# EXTB.b from a mirrored neighbour's.  The reference lies at the right
# with its last gate under IREF on track 13, whose contact then clears
# the region straps on both sides by 0.18 um.  The drain is region 1.
set iref_x     [track 13]
set body_x     0.80
set outer_x    [snap5 [expr {$body_x - $head}]]
set shift_x    [snap5 [expr {$body_x + $shift_piece + $head}]]
set filter_x   [snap5 [expr {$body_x + $filter_length + $head}]]
set ref_x      [snap5 [expr {$iref_x - 0.34 - $ref_length / 2.0 \
    - [gate_pitch $ref_length] * ($ref_fingers - 1)}]]
set refd_x     [region_x $ref_x 1 $ref_length]
set cap_x      $side_margin

# MOS capacitor on the VSS rail, its gate strap above, then the VSS bus
# and the reference, the shift pieces beside it and the filter rows above
set cap_y      1.00
set cap_top    [expr {$cap_y + $cap_width}]
set cap_strap  [expr {$cap_top + 0.18}]
set bus_y      [expr {$cap_top + 0.30}]
set bus_top    [expr {$bus_y + 0.26}]
set ref_y      [expr {$cap_top + 0.70}]
set ref_top    [expr {$ref_y + $ref_width}]
set ref_strap  [expr {$ref_top + 0.18}]
set row_pitch  0.90
# Magic's SalBlock grows 0.2 um around the resistor bodies, and must stay
# 0.2 um from the capacitor's gate contact and the reference's gate
# strap (Sal.d)
set shift_y    5.02
set filter_y   7.64
set pin_top    9.90

# VBIAS reaches the bias rail at the last filter piece's left head and
# from the capacitor's gate contact on track 4
set cap_gate_x [track 4]

cml_frame cml_bias $width

# ----------------------------------------------------------------------
# MOS capacitor, every region on VSS through the rail
# ----------------------------------------------------------------------

set cap_gates $cap_fingers
diff_row $cap_x $cap_y $cap_width $cap_gates $cap_length
for {set k 0} {$k < $cap_gates} {incr k} {
    finger $cap_x $k [expr {$cap_y - 0.18}] [expr {$cap_strap + 0.16}] $cap_length
}
rect poly [gate_x $cap_x 0 $cap_length] $cap_strap \
    [expr {[gate_x $cap_x [expr {$cap_gates - 1}] $cap_length] + $cap_length}] \
    [expr {$cap_strap + 0.16}]
gate_contact $cap_gate_x [expr {$cap_strap + 0.08}]
rect m2 [expr {$cap_gate_x - 0.10}] [expr {$cap_strap + 0.08}] \
    [expr {$cap_gate_x + 0.10}] [expr {($bias_bottom + $bias_top) / 2.0}]
via2 $cap_gate_x [expr {($bias_bottom + $bias_top) / 2.0}]

# ----------------------------------------------------------------------
# Reference, sources on the VSS bus over the capacitor
# ----------------------------------------------------------------------

diff_row $ref_x $ref_y $ref_width $ref_fingers $ref_length
for {set k 0} {$k < $ref_fingers} {incr k} {
    finger $ref_x $k [expr {$ref_y - 0.18}] [expr {$ref_strap + 0.16}] $ref_length
}
rect poly [gate_x $ref_x 0 $ref_length] $ref_strap $iref_x [expr {$ref_strap + 0.16}]
gate_contact $iref_x [expr {$ref_strap + 0.08}]

# The bus reaches the VSS rail through the capacitor's last region
set cap_source [region_x $cap_x $cap_fingers $cap_length]
set ref_first  [region_x $ref_x 0 $ref_length]
set ref_last   [region_x $ref_x [expr {$ref_fingers - $ref_fingers % 2}] $ref_length]
rect m1 [expr {min($cap_source, $ref_first) - 0.13}] $bus_y \
    [expr {max($cap_source, $ref_last) + 0.13}] $bus_top
region_strap $cap_source [expr {$cap_top - 0.07}] $bus_top
for {set j 0} {$j <= $ref_fingers} {incr j 2} {
    region_strap [region_x $ref_x $j $ref_length] $bus_y [expr {$ref_y + 0.07}]
}

# ----------------------------------------------------------------------
# Resistors: shift pieces beside the reference, filter pieces above it,
# each a serpentine
# ----------------------------------------------------------------------

proc head_y {first row} {
    global row_pitch res_width
    return [expr {$first + $row * $row_pitch + $res_width / 2.0}]
}

for {set piece 0} {$piece < 2} {incr piece} {
    rppd_x $body_x [expr {$shift_y + $piece * $row_pitch}] $res_width $shift_piece
}
for {set piece 0} {$piece < 3} {incr piece} {
    rppd_x $body_x [expr {$filter_y + $piece * $row_pitch}] $res_width $filter_length
}

# Shift pieces join at the left.  REFD leaves the lower piece on a
# Metal2 jumper over the reference's first source, IREF leaves the upper
# one on a Metal1 bar over the reference to the gate contact.
region_strap $outer_x [head_y $shift_y 0] [head_y $shift_y 1]
via1 $shift_x [head_y $shift_y 0]
via1 $refd_x [head_y $shift_y 0]
rect m2 [expr {$shift_x - 0.10}] [expr {[head_y $shift_y 0] - 0.15}] \
    [expr {$refd_x + 0.10}] [expr {[head_y $shift_y 0] + 0.15}]
set bar_y [expr {$ref_strap + 0.08}]
region_strap $shift_x [head_y $shift_y 1] $bar_y
rect m1 [expr {$shift_x - 0.13}] [expr {$bar_y - 0.13}] \
    [expr {$iref_x + 0.13}] [expr {$bar_y + 0.13}]

# IREF enters the filter's first piece at the right, the pieces join
# alternately
set iref_head [head_y $filter_y 0]
rect m1 [expr {$filter_x - 0.13}] [expr {$iref_head - 0.18}] \
    [expr {$iref_x + 0.13}] [expr {$iref_head + 0.18}]
via1 $iref_x $iref_head
region_strap $outer_x [head_y $filter_y 0] [head_y $filter_y 1]
region_strap $filter_x [head_y $filter_y 1] [head_y $filter_y 2]

# VBIAS from the last piece down to the bias rail
set rail_y [expr {($bias_bottom + $bias_top) / 2.0}]
via1 $outer_x [head_y $filter_y 2]
rect m2 [expr {$outer_x - 0.10}] $rail_y [expr {$outer_x + 0.10}] [head_y $filter_y 2]
via2 $outer_x $rail_y

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

set pin_bottom [expr {$ref_strap + 0.08 - 0.15}]
rect m2 [expr {$iref_x - 0.10}] $pin_bottom [expr {$iref_x + 0.10}] $pin_top
pin_label IREF m2 [expr {$iref_x - 0.10}] $pin_bottom [expr {$iref_x + 0.10}] $pin_top \
    1 input signal
cml_supply_ports $width 2

cml_save cml_bias
