# ----------------------------------------------------------------------
# floorplan.tcl
# Sizes and floorplan of the tail-less latch
# ----------------------------------------------------------------------

# Sizes, as in cdl/cml_lat_x1.cdl: fingers per device, finger width and
# length in um
set clock_fingers 8
set clock_width   0.94
set clock_length  0.13
set data_fingers  9
set data_width    1.00
set quad_fingers  8
set quad_width    1.00
set load_fingers  5
set load_width    0.90
set load_length   0.13
set rppd_width    1.00
set rppd_length   7.00

# ----------------------------------------------------------------------
# Floorplan along x
# ----------------------------------------------------------------------

set data_gates  [expr {2 * $data_fingers}]
set quad_gates  [expr {2 * $quad_fingers}]
set clock_gates [expr {2 * $clock_fingers}]
set load_gates  [expr {2 * $load_fingers}]
set clock_pitch [gate_pitch $clock_length]

# n-diffusion stays 0.32 um off the side edges, clear of a neighbour's
# NWell (NW.d)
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

# PMOS row centred over the pins, QN half first.  The QN resistor's head
# lies under the row's first drain, the QP resistor's under the QP pin;
# head is the contact's distance from the body's end.
set lp_x     [snap5 [expr {$centre - [row_length $load_gates $load_length] / 2.0}]]
set lp_end   [snap5 [expr {$lp_x + [row_length $load_gates $load_length]}]]
set head     0.28
set rn_right [snap5 [expr {[region_x $lp_x 0 $load_length] - $head}]]
set rn_left  [snap5 [expr {$rn_right - $rppd_length}]]
set rp_left  [snap5 [expr {$qp_x + $head}]]
set rp_right [snap5 [expr {$rp_left + $rppd_length}]]

# The PMOS gates' tie to VSS runs down the right edge, 0.26 um inside
# it and 0.18 um (M1.b) past the quad's last strap and the QP resistor
set tie_room [expr {0.13 + 0.18 + 0.26 + 0.26}]
set last_x [expr {max($quad_end + 0.15 + $side_margin, $ckp_x + 0.24,
                      $quad_end + $tie_room, $rp_right + $head + $tie_room)}]
set width  [snap5 [expr {0.48 * ceil(($last_x - 1e-6) / 0.48)}]]
set tie_x  [snap5 [expr {$width - 0.26 - 0.13}]]

# ----------------------------------------------------------------------
# Floorplan along y, from the loads in the n-well band down
# ----------------------------------------------------------------------

# Resistors 0.10 um inside the band, their body terminal on the n-well.
# The SalBlock reaches 0.20 um past the body and keeps 0.20 um from the
# PMOS gate strap (Sal.c, Sal.d).
set rppd_y    [snap5 [expr {$nwell_bottom + 0.10}]]
set rppd_top  [snap5 [expr {$rppd_y + $rppd_width}]]
set strap_y   [snap5 [expr {$rppd_top + 0.40}]]
set pmos_y    [snap5 [expr {$strap_y + $strap_width + 0.18}]]
set pmos_top  [snap5 [expr {$pmos_y + $load_width}]]

# drain leads of the PMOS row between the resistor heads and the row
set lead_y    [snap5 [expr {($rppd_top + $pmos_y) / 2.0 - 0.13}]]
set lead_top  [snap5 [expr {$lead_y + 0.26}]]

# output buses below the resistor heads, QP below QN
set qn_bus_y  [snap5 [expr {$rppd_y + 0.07 - 0.18 - 0.26}]]
set qp_bus_y  [snap5 [expr {$qn_bus_y - 0.53}]]
set pair_top  [snap5 [expr {$qp_bus_y - 0.22}]]
set pair_y    [snap5 [expr {$pair_top - max($data_width, $quad_width)}]]
set data_top  [snap5 [expr {$pair_y + $data_width}]]
set quad_top  [snap5 [expr {$pair_y + $quad_width}]]

# common-source buses under the pairs' gate straps, clock pair under the
# buses with its sources strapped down to VSS
set bus_top   [snap5 [expr {$pair_y - 1.10}]]
set bus_y     [snap5 [expr {$bus_top - 0.30}]]
set clock_top [snap5 [expr {$bus_y - 1.10}]]
set clock_y   [snap5 [expr {$clock_top - $clock_width}]]
set pin_top   9.90

# n-diffusion stays 0.31 um below the n-well band (NW.d)
if {$pair_top > $nwell_bottom - 0.31} {
    error "latch: pairs reach [format %.3f $pair_top] um, into the n-well band"
}
if {$clock_y < $rail_width + 0.18} {
    error "latch: clock pair at [format %.3f $clock_y] um, on the VSS rail"
}
