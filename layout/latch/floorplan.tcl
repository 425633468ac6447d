# ----------------------------------------------------------------------
# floorplan.tcl
# Sizes and floorplan of the tail-less latch
# ----------------------------------------------------------------------

# Sizes, as in cdl/cml_lat_x1.cdl: fingers per device, finger width and
# length in um
set clock_fingers 4
set clock_width   0.875
set clock_length  0.13
set data_fingers  14
set data_width    2.86
set quad_fingers  14
set quad_width    2.86
set load_fingers  4
set load_width    1.75
set load_length   0.13
set rppd_width    0.50
set rppd_length   5.00

# ----------------------------------------------------------------------
# Floorplan along x
# ----------------------------------------------------------------------

set data_gates  [expr {2 * $data_fingers}]
set quad_gates  [expr {2 * $quad_fingers}]
set clock_gates [expr {2 * $clock_fingers}]
set clock_pitch [gate_pitch $clock_length]

# n-diffusion stays 0.32 um off the side edges, clear of a tap's NWell
# (NW.d) where the pairs rise above the band's lower edge
set side_margin 0.32

# gate and output pins between the two pairs: DP DN QN QP
set data_x   $side_margin
set data_end [region_x $data_x $data_gates]
set gap_track [first_track_after [expr {$data_end + 0.44}]]
set dp_x [track $gap_track]
set dn_x [track [expr {$gap_track + 1}]]
set qn_x [track [expr {$gap_track + 2}]]
set qp_x [track [expr {$gap_track + 3}]]

set quad_x   [snap5 [expr {$qp_x + 0.44 - 0.15}]]
set quad_end [region_x $quad_x $quad_gates]

# clock pair centred under the pins, its gate pins past its right end
set centre    [expr {($dn_x + $qn_x) / 2.0}]
set clock_x   [snap5 [expr {$centre - 0.15 - $clock_pitch * $clock_fingers}]]
set clock_end [region_x $clock_x $clock_gates $clock_length]
set clock_track [first_track_after [expr {$clock_end + 0.44}]]
set ckn_x [track $clock_track]
set ckp_x [track [expr {$clock_track + 1}]]

# the same pins past its left end, nearest first, for a latch whose clock
# pins face left
set clock_left_track [expr {int(floor(([region_x $clock_x 0 $clock_length] - 0.44 - 0.24) / 0.48 + 1e-6))}]
set left_near_x [track $clock_left_track]
set left_far_x  [track [expr {$clock_left_track - 1}]]

set last_x [expr {max($quad_end + 0.15 + $side_margin, $ckp_x + 0.24)}]
set width  [snap5 [expr {0.48 * ceil(($last_x - 1e-6) / 0.48)}]]

# ----------------------------------------------------------------------
# Floorplan along y
# ----------------------------------------------------------------------

set clock_y   1.00
set clock_top [snap5 [expr {$clock_y + $clock_width}]]
set bus_y     [snap5 [expr {$clock_top + 1.10}]]
set bus_top   [snap5 [expr {$bus_y + 0.30}]]
set pair_y    [snap5 [expr {$bus_top + 1.10}]]
set data_top  [snap5 [expr {$pair_y + $data_width}]]
set quad_top  [snap5 [expr {$pair_y + $quad_width}]]
set pair_top  [expr {max($data_top, $quad_top)}]
set qp_bus_y  [snap5 [expr {$pair_top + 0.22}]]
set qn_bus_y  [snap5 [expr {$pair_top + 0.75}]]
set pin_top   9.90

# n-diffusion stays 0.31 um below the n-well band (NW.d)
if {$pair_top > $nwell_bottom - 0.31} {
    error "latch: pairs reach [format %.3f $pair_top] um, into the n-well band"
}

# Loads in the band: the QP load's drains reach the QP pin along a Metal1
# lead above the QN bus; gate strap below the PMOS row, resistors level
# with it
set lead_y    [snap5 [expr {$qn_bus_y + 0.26 + 0.25}]]
set lead_top  [snap5 [expr {$lead_y + 0.26}]]
set pmos_y    [snap5 [expr {$lead_top + 0.11}]]
set pmos_top  [snap5 [expr {$pmos_y + $load_width}]]
set rppd_y    [snap5 [expr {$pmos_y + 0.08}]]

