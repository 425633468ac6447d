# ----------------------------------------------------------------------
# cml_buf_x1.tcl
# Two-stage CML clock driver, merged pairs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] cml_frame.tcl]

# Sizes, as in cdl/cml_buf_x1.cdl: fingers per device, finger width and
# length in um.  The first pair is drawn as two rows of half its fingers.
set first_fingers  24
set first_width    2.00
set second_fingers 10
set second_width   3.00
set tail1_fingers  10
set tail2_fingers  16
set tail_width     2.00
set tail_length    0.50
set load1_width    0.50
set load1_length   1.60
set load2_width    1.00
set load2_length   3.00

set head        0.28
set head_length 0.43

# ----------------------------------------------------------------------
# Floorplan along x
# ----------------------------------------------------------------------

# Left to right: the AP and AN tracks, the first stage, the S1N and S1P
# tracks and the second stage, centred between the YP and YN tracks
set row_fingers [expr {$first_fingers / 2}]
set row_gates   [expr {2 * $row_fingers}]
set pair_gates  [expr {2 * $second_fingers}]

set ap_x    [track 0]
set an_x    [track 1]
set first_x [snap5 [expr {$an_x + 0.44 - 0.15}]]
set first_end [region_x $first_x $row_gates]
set first_centre [region_x $first_x $row_fingers]

set s1_track [first_track_after [expr {$first_end + 0.44}]]
set s1n_x [track $s1_track]
set s1p_x [track [expr {$s1_track + 1}]]

set half_span  [expr {[gate_pitch 0.13] * $second_fingers}]
set centre_min [expr {$s1p_x + 0.44 + $half_span}]
set centre     [snap5 [expr {0.48 * ceil(($centre_min - 1e-6) / 0.48)}]]
set second_x   [snap5 [expr {$centre - 0.15 - $half_span}]]
set second_end [region_x $second_x $pair_gates]
set yp_x [snap5 [expr {$centre - 0.24}]]
set yn_x [snap5 [expr {$centre + 0.24}]]

# The first tail is centred under its pair.  The second is longer than
# its pair, so it starts where its bus clears the first stage's tail bus
# by 0.18 um, and the cell ends at least 0.15 um past it.
set row_left  [expr {[region_x $first_x 0] - 0.13}]
set row_right [expr {$first_end + 0.13}]
set tail_pitch [gate_pitch $tail_length]
set tail1_x [snap5 [expr {$first_centre - 0.15 - $tail_pitch * $tail1_fingers / 2.0}]]
set tail2_x [snap5 [expr {$row_right + 0.18 + 0.13 - 0.15 - $tail_pitch}]]
set tail2_end [expr {$tail2_x + [row_length $tail2_fingers $tail_length]}]

set width [snap5 [expr {0.48 * ceil((max($second_end + 0.15 + 0.30, $tail2_end + 0.15) \
    - 1e-6) / 0.48)}]]

# VBIAS contact right of the first tail
set tail1_end [region_x $tail1_x $tail1_fingers $tail_length]
set vbias_x   [snap5 [expr {$tail1_end + 0.60}]]

# first loads' feed heads, on two via1 each
set load1_feed [snap5 [expr {$first_x + 1.06}]]
set via_step   0.42
set l2_left    [snap5 [expr {$load1_feed - $via_step - 0.13}]]

# ----------------------------------------------------------------------
# Floorplan along y
# ----------------------------------------------------------------------

# Both tails share one gate strap.  The first pair's straps clear the
# VBIAS contact and its tail bus lies over them.  The second tail's bus
# lies under its pair's straps, so the S1P contact under the pair
# clears it.
set tail_y     1.00
set tail_top   [expr {$tail_y + $tail_width}]
set tail_strap [expr {$tail_top + 0.18}]
set vbias_y    [expr {$tail_strap + $strap_width / 2}]

set row_a_y    [expr {$vbias_y + 0.15 + 0.18 + 0.79}]
set row_a_top  [expr {$row_a_y + $first_width}]
set bus1_y     [expr {$vbias_y + 0.18 + 0.18}]
set bus1_top   [expr {$bus1_y + 0.40}]

# drain buses between the rows: L1 from row A, L2 from row B
set l1_y       [expr {$row_a_top - 0.07 + 0.18}]
set l1_top     [expr {$l1_y + 0.40}]
set l2_y       [expr {$l1_top + 0.22}]
set l2_top     [expr {$l2_y + 0.40}]
set row_b_y    [expr {$l2_top + 0.18 - 0.07}]
set row_b_top  [expr {$row_b_y + $first_width}]
set bus1b_y    [expr {$row_b_top - 0.07 + 0.18}]
set bus1b_top  [expr {$bus1b_y + 0.30}]
set bus1_mid   [expr {($bus1_y + $bus1_top) / 2.0}]
set bus1b_mid  [expr {($bus1b_y + $bus1b_top) / 2.0}]
set l1_mid     [expr {($l1_y + $l1_top) / 2.0}]
set l2_mid     [expr {($l2_y + $l2_top) / 2.0}]

# first loads along x above row B.  Magic's SalBlock grows 0.2 um on
# their long sides and must stay 0.2 um from row B's gate poly (Sal.d).
set load1_y    [expr {$row_b_top + 0.18 + 0.40}]

set bus2_y     [expr {$tail_strap - 0.07}]
set bus2_top   [expr {$bus2_y + 0.40}]
set pair_y     [expr {$bus2_top + 0.18 + 0.18 + 0.71}]
set pair_top   [expr {$pair_y + $second_width}]
set y_bus      [expr {$pair_top - 0.07 + 0.18}]
set y_bus_top  [expr {$y_bus + 0.50}]
set bus2_mid   [expr {($bus2_y + $bus2_top) / 2.0}]
set y_mid      [expr {($y_bus + $y_bus_top) / 2.0}]

# second loads along x above the output buses, their heads' Metal1
# 0.18 um clear
set load2_y    [expr {$y_bus_top + 0.18 - 0.07}]
set pin_top    9.90

# The first loads lie under the VDD rail, whose inner edge is notched
# over the first stage.  The notch keeps 0.22 um from the tail bus above
# row B, which runs along the wide rail (M1.e), and 0.18 um from the
# bus's via pads and the loads' feed heads.
set notch_bus  [expr {max($bus1b_top + 0.22, $bus1b_mid + 0.18 + 0.18)}]
set notch_feed [expr {$load1_y + $load1_width / 2.0 + 0.18 + 0.18}]

cml_frame cml_buf_x1 $width

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

# Merged pair with both straps below, leading left.  The left half ends
# on the near strap, the right half reaches the far one.  A strap's
# contact lies at its x, the far strap's may lie under the left half.
proc pair_row {x0 y0 width fingers near_x far_x} {
    global strap_width
    set gates [expr {2 * $fingers}]
    set near [expr {$y0 - 0.34}]
    set far  [expr {$y0 - 0.79}]
    for {set k 0} {$k < $gates} {incr k} {
        set strap [expr {$k < $fingers ? $near : $far}]
        finger $x0 $k $strap [expr {$y0 + $width + 0.18}]
    }
    rect poly $near_x $near [expr {[gate_x $x0 [expr {$fingers - 1}]] + 0.13}] \
        [expr {$near + $strap_width}]
    rect poly $far_x $far [expr {[gate_x $x0 [expr {$gates - 1}]] + 0.13}] \
        [expr {$far + $strap_width}]
    gate_contact $near_x [expr {$near + $strap_width / 2}]
    gate_contact $far_x [expr {$far + $strap_width / 2}]
}

# Tail row on the VSS rail, fingers up to the shared strap.  The row
# starts below the rail's edge, so drain contacts begin 0.18 um above it.
proc tail_row {x0 fingers bus_y} {
    global tail_y tail_width tail_length tail_strap strap_width rail_width
    diff_row $x0 $tail_y $tail_width $fingers $tail_length
    for {set k 0} {$k < $fingers} {incr k} {
        finger $x0 $k [expr {$tail_y - 0.18}] [expr {$tail_strap + $strap_width}] $tail_length
    }
    set drain_bottom [expr {$rail_width + 0.18}]
    for {set j 1} {$j <= $fingers} {incr j 2} {
        set x [region_x $x0 $j $tail_length]
        contact_cut $x [expr {$tail_y + 0.07}] $drain_bottom [expr {$tail_y + 0.07}] $rail_width
        region_strap $x [expr {$tail_y + $tail_width - 0.07}] $bus_y
    }
}

# Source straps to a bus at y, drain straps to the bus of each half
proc pair_straps {x0 y0 width fingers source_y left_y right_y} {
    set top [expr {$y0 + $width - 0.07}]
    set bottom [expr {$y0 + 0.07}]
    for {set j 0} {$j <= 2 * $fingers} {incr j} {
        set x [region_x $x0 $j]
        if {($j - $fingers) % 2 == 0} {
            set edge [expr {$source_y > $y0 ? $top : $bottom}]
            region_strap $x $edge $source_y
            continue
        }
        set bus [expr {$j < $fingers ? $left_y : $right_y}]
        set edge [expr {$bus > $y0 ? $top : $bottom}]
        region_strap $x $edge $bus
    }
}

# VDD rail cut back from x1 to x2 up to y
proc notch {x1 x2 y} {
    global cell_height rail_width
    set x1 [expr {$x1 + $::x_shift}]
    set x2 [expr {$x2 + $::x_shift}]
    box ${x1}um [expr {$cell_height - $rail_width}]um ${x2}um ${y}um
    erase m1
}

# Two via1 side by side for a load current, joined on both metals
proc via1_pair {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.18}] \
        [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {min($x1, $x2) - 0.10}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.10}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------
# Tails, one VBIAS strap over both
# ----------------------------------------------------------------------

tail_row $tail1_x $tail1_fingers $bus1_mid
tail_row $tail2_x $tail2_fingers $bus2_mid
rect poly [gate_x $tail1_x 0 $tail_length] $tail_strap \
    [expr {[gate_x $tail2_x [expr {$tail2_fingers - 1}] $tail_length] + $tail_length}] \
    [expr {$tail_strap + $strap_width}]
gate_contact $vbias_x $vbias_y
set rail_y [expr {($bias_bottom + $bias_top) / 2.0}]
rect m2 [expr {$vbias_x - 0.10}] $vbias_y [expr {$vbias_x + 0.10}] $rail_y
via2 $vbias_x $rail_y

# ----------------------------------------------------------------------
# First stage: rows A and B, halves exchanged for a common centroid
# ----------------------------------------------------------------------

# row A: AP left, AN right.  Row B: AN left, AP right.
diff_row $first_x $row_a_y $first_width $row_gates
pair_row $first_x $row_a_y $first_width $row_fingers $ap_x $an_x
diff_row $first_x $row_b_y $first_width $row_gates
pair_row $first_x $row_b_y $first_width $row_fingers $an_x $ap_x

# row A: sources down to the tail bus, drains up to L1.  Row B: sources
# up to its own tail bus, drains down to L2.
pair_straps $first_x $row_a_y $first_width $row_fingers $bus1_mid $l1_mid $l1_mid
pair_straps $first_x $row_b_y $first_width $row_fingers $bus1b_mid $l2_mid $l2_mid

# tail buses, joined through two Metal2 links that stay clear of the
# VBIAS riser at the right end of the first tail
rect m1 $row_left $bus1_y $row_right $bus1_top
rect m1 $row_left $bus1b_y $row_right $bus1b_top
notch [expr {$row_left - 0.18}] [expr {$row_right + 0.18}] $notch_bus
foreach j [list 6 [expr {$row_gates - 6}]] {
    set x [region_x $first_x $j]
    via1 $x $bus1_mid
    via1 $x $bus1b_mid
    rect m2 [expr {$x - 0.10}] $bus1_mid [expr {$x + 0.10}] $bus1b_mid
}

# S1N: L1 left half, a Metal1 jog at the centre, L2 right half.
# S1P: L1 right half, a Metal2 jumper at the centre, L2 left half.
set inner [region_x $first_x [expr {$row_fingers + 1}]]
set outer [region_x $first_x [expr {$row_fingers - 1}]]
rect m1 [expr {[region_x $first_x 1] - 0.13}] $l1_y [expr {$first_centre + 0.13}] $l1_top
rect m1 [expr {$inner - 0.13}] $l1_y [expr {$s1p_x + 0.13}] $l1_top
rect m1 $l2_left $l2_y [expr {$outer + 0.13}] $l2_top
rect m1 [expr {$first_centre - 0.13}] $l2_y [expr {$s1n_x + 0.13}] $l2_top
rect m1 [expr {$first_centre - 0.13}] $l1_y [expr {$first_centre + 0.13}] $l2_top
via1 $inner $l1_mid
via1 $outer $l2_mid
rect m2 [expr {$inner - 0.20}] [expr {$l1_mid - 0.15}] [expr {$inner + 0.20}] [expr {$l2_mid + 0.20}]
rect m2 [expr {$outer - 0.10}] [expr {$l2_mid - 0.20}] [expr {$inner + 0.20}] [expr {$l2_mid + 0.20}]

# ----------------------------------------------------------------------
# First loads above row B under the rail, S1P's on the left, S1N's
# mirrored
# ----------------------------------------------------------------------

# The rail is cut back before the feed head is drawn, since erasing
# Metal1 would take the head's with it
set load1_mid [expr {$load1_y + $load1_width / 2.0}]
foreach {contact side} [list $load1_feed 1 [snap5 [expr {2 * $first_centre - $load1_feed}]] -1] {
    set second [expr {$contact - $side * $via_step}]
    notch [expr {min($contact, $second) - 0.13 - 0.18}] \
        [expr {max($contact, $second) + 0.13 + 0.18}] $notch_feed
    set body [expr {$side > 0 ? $contact + $head : $contact - $head - $load1_length}]
    rppd_x $body $load1_y $load1_width $load1_length

    # feed head on two via1 down to L2, supply head strapped to VDD
    via1_pair $contact $second $load1_mid
    via1_pair $contact $second $l2_mid
    rect m2 [expr {min($contact, $second) - 0.10}] $l2_mid \
        [expr {max($contact, $second) + 0.10}] $load1_mid
    set supply [expr {$contact + $side * ($load1_length + 2 * $head)}]
    rect m1 [expr {$supply - 0.25}] [expr {$load1_y + 0.07}] \
        [expr {$supply + 0.25}] $cell_height
}

# ----------------------------------------------------------------------
# Second stage: YP half left, YN half right
# ----------------------------------------------------------------------

# S1N feeds the near strap from its track.  S1P runs on Metal2 under the
# left half to a contact on the far strap, so both halves are fed from
# their own left end.
set feed_region [expr {$second_fingers - 3}]
set s1p_feed [region_x $second_x $feed_region]
diff_row $second_x $pair_y $second_width $pair_gates
pair_row $second_x $pair_y $second_width $second_fingers $s1n_x $s1p_feed
pair_straps $second_x $pair_y $second_width $second_fingers $bus2_mid $y_mid $y_mid

set far_mid [expr {$pair_y - 0.79 + $strap_width / 2}]
set near_mid [expr {$pair_y - 0.34 + $strap_width / 2}]
rect m2 [expr {$s1p_x - 0.10}] [expr {$far_mid - 0.10}] [expr {$s1p_feed + 0.10}] \
    [expr {$far_mid + 0.10}]
rect m2 [expr {$s1p_x - 0.10}] [expr {$far_mid - 0.10}] [expr {$s1p_x + 0.10}] $l1_mid
via1 $s1p_x $l1_mid
rect m2 [expr {$s1n_x - 0.10}] $near_mid [expr {$s1n_x + 0.10}] $l2_mid
via1 $s1n_x $l2_mid

# second tail bus over every drain of its tail, and output buses
set tail2_first [region_x $tail2_x 1 $tail_length]
set tail2_last  [region_x $tail2_x [expr {$tail2_fingers - 1}] $tail_length]
rect m1 [expr {min($second_x + 0.15, $tail2_first) - 0.13}] $bus2_y \
    [expr {max($second_end, $tail2_last) + 0.13}] $bus2_top
rect m1 [expr {[region_x $second_x 1] - 0.13}] $y_bus [expr {$yp_x + 0.13}] $y_bus_top
rect m1 [expr {$yn_x - 0.13}] $y_bus [expr {[region_x $second_x [expr {$pair_gates - 1}]] + 0.13}] \
    $y_bus_top
via1 $yp_x $y_mid
via1 $yn_x $y_mid

# loads along x over each half, mirrored about the centre, feed heads
# inward.  Each head reaches its wire through a Metal1 strap 0.86 um
# wide, the length of its contact row, drawn away from the body.
set load2_body [snap5 [expr {($second_x + $centre) / 2.0 - $load2_length / 2.0}]]
set load2_top  [expr {$load2_y + $load2_width - 0.07}]
set strap2     [expr {$load2_width - 0.14}]
foreach side {1 -1} {
    set body [expr {$side > 0 ? $load2_body : 2 * $centre - $load2_body - $load2_length}]
    rppd_x $body $load2_y $load2_width $load2_length
    set feed [expr {$side > 0 ? $body + $load2_length + $head : $body - $head}]
    set supply [expr {$side > 0 ? $body - $head : $body + $load2_length + $head}]
    set feed_far [expr {$feed + $side * ($strap2 - 0.13)}]
    rect m1 [expr {min($feed - $side * 0.13, $feed_far)}] $y_bus \
        [expr {max($feed - $side * 0.13, $feed_far)}] $load2_top
    set supply_far [expr {$supply - $side * ($strap2 - 0.13)}]
    rect m1 [expr {min($supply + $side * 0.13, $supply_far)}] [expr {$load2_y + 0.07}] \
        [expr {max($supply + $side * 0.13, $supply_far)}] $cell_height
}

# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

set row_a_far [expr {$row_a_y - 0.79 + $strap_width / 2 - 0.15}]
set index [signal_pins [list \
        AP $ap_x $row_a_far input \
        AN $an_x $row_a_far input \
        YP $yp_x $pair_y    output \
        YN $yn_x $pair_y    output] $pin_top]
cml_supply_ports $width $index

cml_save cml_buf_x1
