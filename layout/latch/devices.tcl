# ----------------------------------------------------------------------
# devices.tcl
# Devices, buses and loads of one tail-less latch
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Clock pair, common source on VSS
# ----------------------------------------------------------------------

diff_row $clock_x $clock_y $clock_width $clock_gates $clock_length

# straps above the row to gate pins on the side that clock_pads names.
# The tracking device (left fingers, drains on SD) takes the far strap
# when the pins lie right and the near one when they lie left.
set near_strap [expr {$clock_top + 0.18}]
set far_strap  [expr {$clock_top + 0.63}]
set track_far  [expr {$clock_pads eq "right"}]
for {set k 0} {$k < $clock_gates} {incr k} {
    set tracking [expr {$k < $clock_fingers}]
    set strap [expr {$tracking == $track_far ? $far_strap : $near_strap}]
    finger $clock_x $k [expr {$clock_y - 0.18}] [expr {$strap + $strap_width}] $clock_length
}
if {$clock_pads eq "right"} {
    set track_pad_x $ckp_x
    set hold_pad_x  $ckn_x
    set track_strap $far_strap
    set hold_strap  $near_strap
    rect poly [gate_x $clock_x 0 $clock_length] $far_strap $ckp_x \
        [expr {$far_strap + $strap_width}]
    rect poly [gate_x $clock_x $clock_fingers $clock_length] $near_strap \
        $ckn_x [expr {$near_strap + $strap_width}]
} elseif {$clock_pads eq "left"} {
    set track_pad_x $left_near_x
    set hold_pad_x  $left_far_x
    set track_strap $near_strap
    set hold_strap  $far_strap
    set last_track [expr {[gate_x $clock_x [expr {$clock_fingers - 1}] $clock_length] + $clock_length}]
    set last_hold  [expr {[gate_x $clock_x [expr {$clock_gates - 1}] $clock_length] + $clock_length}]
    rect poly $left_near_x $near_strap $last_track [expr {$near_strap + $strap_width}]
    rect poly $left_far_x $far_strap $last_hold [expr {$far_strap + $strap_width}]
} else {
    error "latch: clock_pads is '$clock_pads', expected right or left"
}
gate_contact $track_pad_x [expr {$track_strap + $strap_width / 2}]
gate_contact $hold_pad_x [expr {$hold_strap + $strap_width / 2}]

# sources down to VSS, drains up to SD and SQ
for {set j 0} {$j <= $clock_gates} {incr j} {
    set x [region_x $clock_x $j $clock_length]
    if {$j % 2 == 0} {
        region_strap $x [expr {$clock_y + 0.07}] $rail_width
    } else {
        region_strap $x [expr {$clock_top - 0.07}] $bus_y
    }
}

# ----------------------------------------------------------------------
# Tracking pair and quad on the common-source buses
# ----------------------------------------------------------------------

diff_row $data_x $pair_y $data_width $data_gates
diff_row $quad_x $pair_y $quad_width $quad_gates

# straps below the row
set near_strap [expr {$pair_y - 0.34}]
set far_strap  [expr {$pair_y - 0.79}]

# DP far, DN near, both to the gap
for {set k 0} {$k < $data_gates} {incr k} {
    set strap [expr {$k < $data_fingers ? $far_strap : $near_strap}]
    finger $data_x $k $strap [expr {$data_top + 0.18}]
}
rect poly [gate_x $data_x 0] $far_strap $dp_x [expr {$far_strap + $strap_width}]
rect poly [gate_x $data_x $data_fingers] $near_strap $dn_x [expr {$near_strap + $strap_width}]
gate_contact $dp_x [expr {$far_strap + $strap_width / 2}]
gate_contact $dn_x [expr {$near_strap + $strap_width / 2}]

# quad: left half drives QP from QN, right half QN from QP
for {set k 0} {$k < $quad_gates} {incr k} {
    set strap [expr {$k < $quad_fingers ? $near_strap : $far_strap}]
    finger $quad_x $k $strap [expr {$quad_top + 0.18}]
}
rect poly $qn_x $near_strap [expr {[gate_x $quad_x [expr {$quad_fingers - 1}]] + 0.13}] \
    [expr {$near_strap + $strap_width}]
rect poly $qp_x $far_strap [expr {[gate_x $quad_x [expr {$quad_gates - 1}]] + 0.13}] \
    [expr {$far_strap + $strap_width}]
gate_contact $qn_x [expr {$near_strap + $strap_width / 2}]
gate_contact $qp_x [expr {$far_strap + $strap_width / 2}]

# sources down to the buses, drains up to the output buses
proc pair_straps {x0 y0 width fingers first_drain second_drain} {
    global bus_top qp_bus_y qn_bus_y
    set top [expr {$y0 + $width - 0.07}]
    for {set j 0} {$j <= 2 * $fingers} {incr j} {
        set x [region_x $x0 $j]
        if {($j - $fingers) % 2 == 0} {
            region_strap $x [expr {$y0 + 0.07}] $bus_top
            continue
        }
        set net [expr {$j < $fingers ? $first_drain : $second_drain}]
        set bus [expr {$net eq "QP" ? $qp_bus_y : $qn_bus_y}]
        region_strap $x $top [expr {$bus + 0.26}]
    }
}
pair_straps $data_x $pair_y $data_width $data_fingers QN QP
pair_straps $quad_x $pair_y $quad_width $quad_fingers QP QN

# common-source buses SD and SQ
set clock_sd_end [region_x $clock_x [expr {$clock_fingers - 1}] $clock_length]
set clock_sq_end [region_x $clock_x [expr {$clock_fingers + 1}] $clock_length]
set data_first [region_x $data_x [first_source $data_fingers]]
set data_last  [region_x $data_x [expr {$data_gates - [first_source $data_fingers]}]]
set quad_first [region_x $quad_x [first_source $quad_fingers]]
set quad_last  [region_x $quad_x [expr {$quad_gates - [first_source $quad_fingers]}]]
set sd_left  [expr {min($data_first, [region_x $clock_x 1 $clock_length]) - 0.13}]
set sd_right [expr {max($data_last, $clock_sd_end) + 0.13}]
set sq_left  [expr {min($quad_first, $clock_sq_end) - 0.13}]
set sq_right [expr {max($quad_last, [region_x $clock_x [expr {$clock_gates - 1}] $clock_length]) + 0.13}]
rect m1 $sd_left $bus_y $sd_right $bus_top
rect m1 $sq_left $bus_y $sq_right $bus_top

# output buses, QP below QN
set qp_left  [expr {[region_x $data_x [expr {$data_fingers + 1}]] - 0.13}]
set qp_right [expr {[region_x $quad_x [expr {$quad_fingers - 1}]] + 0.13}]
rect m1 $qp_left $qp_bus_y $qp_right [expr {$qp_bus_y + 0.26}]
set qn_left  [expr {[region_x $data_x [first_drain $data_fingers]] - 0.13}]
set qn_right [expr {[region_x $quad_x [expr {$quad_gates - [first_drain $quad_fingers]}]] + 0.13}]
rect m1 $qn_left $qn_bus_y $qn_right [expr {$qn_bus_y + 0.26}]

via1 $qp_x [expr {$qp_bus_y + 0.13}]
via1 $qn_x [expr {$qn_bus_y + 0.13}]

# ----------------------------------------------------------------------
# Loads in the n-well band: the PMOS row over the pins, a resistor on
# either side below it with its output head inward
# ----------------------------------------------------------------------

set drain_top [snap5 [expr {$cell_height - $rail_width - 0.18}]]
set rail_foot [expr {$cell_height - $rail_width}]

# QN resistor, QN head under the row's first drain, VDD head up to VDD
rppd_x $rn_left $rppd_y $rppd_width $rppd_length
region_strap [expr {$rn_left - $head}] [expr {$rppd_top - 0.07}] $rail_foot

# QP resistor, QP head under the QP pin
rppd_x $rp_left $rppd_y $rppd_width $rppd_length
region_strap [expr {$rp_right + $head}] [expr {$rppd_top - 0.07}] $rail_foot

# PMOS row, QN half first.  Sources go into VDD, drains stop 0.18 um
# below the rail and reach down to the leads.
diff_row $lp_x $pmos_y $load_width $load_gates $load_length pdiff pdc
for {set k 0} {$k < $load_gates} {incr k} {
    finger $lp_x $k $strap_y [expr {$pmos_top + 0.18}] $load_length
}
set qn_drains {}
set qp_drains {}
for {set j 0} {$j <= $load_gates} {incr j} {
    if {($j - $load_fingers) % 2 == 0} {
        continue
    }
    set x [region_x $lp_x $j $load_length]
    contact_cut $x $drain_top [expr {$pmos_top - 0.07}] $rail_foot [expr {$pmos_top - 0.07}] \
        pdiff pdc
    region_strap $x $lead_y [expr {$pmos_y + 0.07}]
    if {$j < $load_fingers} {
        lappend qn_drains $x
    } else {
        lappend qp_drains $x
    }
}

# QN lead down through the QN resistor's head to the QN bus
set qn_lead_x [lindex $qn_drains 0]
rect m1 [expr {$qn_lead_x - 0.13}] $lead_y [expr {[lindex $qn_drains end] + 0.13}] $lead_top
region_strap $qn_lead_x $qn_bus_y $lead_y

# QP lead from the QP resistor's head to the QP pin
set qp_lead_x [expr {min($qp_x, [lindex $qp_drains 0])}]
rect m1 [expr {$qp_lead_x - 0.13}] $lead_y [expr {[lindex $qp_drains end] + 0.13}] $lead_top
region_strap $qp_x [expr {$rppd_top - 0.07}] $lead_y
via1 $qp_x [expr {$lead_y + 0.13}]

# Gates strapped below the row to a Metal1 tie down the right edge to
# VSS.  The strap stays on poly to the tie, so that it passes under the
# QP resistor's strap to VDD.
set gate_y [expr {$strap_y + $strap_width / 2}]
rect poly [gate_x $lp_x 0 $load_length] $strap_y $tie_x [expr {$strap_y + $strap_width}]
rect poly [expr {$tie_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$tie_x + 0.15}] \
    [expr {$gate_y + 0.15}]
rect pc [expr {$tie_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$tie_x + 0.08}] \
    [expr {$gate_y + 0.08}]
region_strap $tie_x $rail_width [expr {$gate_y + 0.13}]

# n-well ties under the VDD rail, clear of the PMOS row's implant
foreach {left right} [list 0.24 [expr {$lp_x - 0.60}] [expr {$lp_end + 0.60}] \
        [expr {$width - 0.24}]] {
    rect nsd $left 10.31 $right 10.75
    rect nsc [expr {$left + 0.07}] 10.38 [expr {$right - 0.07}] 10.68
}
