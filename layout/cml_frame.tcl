# ----------------------------------------------------------------------
# cml_frame.tcl
# Row frame and drawing helpers for vulpine-cml cells
# ----------------------------------------------------------------------

# Site and rail geometry, um
set site_width    0.48
set cell_height   11.34
set rail_width    1.26
set ptap_bottom   0.18
set ptap_top      0.48
set bias_bottom   5.46
set bias_top      5.88
set nwell_bottom  7.56
# NWell stops 0.31 um short of the top edge: wells of flipped rows then
# lie 0.62 um apart (NW.b) and never meet at a corner (NW.a)
set nwell_top     11.03

# Shapes are drawn x_shift um to the right, so that a cell can draw the
# same block twice
set x_shift 0

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::x_shift}]
    set x2 [expr {$x2 + $::x_shift}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin_label {name layer x1 y1 x2 y2 index class use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
    port class $class
    port use $use
}

# New cell with both rails, the ptap1 strip and the bias rail
proc cml_frame {name width {strip_inset 0}} {
    global cell_height rail_width ptap_bottom ptap_top bias_bottom bias_top

    # Magic uses random numbers only to prefix the cells that a GDS_FILE
    # property brings in, which no cell here has, and the saved layout
    # does not change with the seed.  It is fixed all the same, so that
    # such a prefix would repeat from run to run.
    random seed 20261219
    load $name -silent
    select top cell
    erase *
    snap internal

    # supply rails
    rect m1 0 0 $width $rail_width
    rect m1 0 [expr {$cell_height - $rail_width}] $width $cell_height

    # substrate tie strip, cuts kept 0.09 um off the edges
    set strip_end [expr {$width - $strip_inset}]
    rect ptap $strip_inset $ptap_bottom $strip_end $ptap_top
    rect ptapc [expr {$strip_inset + 0.09}] $ptap_bottom \
        [expr {$strip_end - 0.09}] $ptap_top

    # bias rail
    rect m3 0 $bias_bottom $width $bias_top

    property FIXED_BBOX "0 0 $width $cell_height"
    property LEFclass CORE
    property LEFsite CmlSite
    property LEFsymmetry "X Y"
}

# Supply ports, numbered after the signal ports
proc cml_supply_ports {width first} {
    global cell_height rail_width bias_bottom bias_top
    pin_label VDD m1 0 [expr {$cell_height - $rail_width}] $width $cell_height \
        $first inout power
    pin_label VSS m1 0 0 $width $rail_width [expr {$first + 1}] inout ground
    pin_label VBIAS m3 0 $bias_bottom $width $bias_top [expr {$first + 2}] \
        inout signal
}

# Vertical Metal2 signal pins, each a name, x, bottom and class, numbered
# from 1; returns the next port number
proc signal_pins {pins top} {
    set index 1
    foreach {name x bottom class} $pins {
        rect m2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] $top
        pin_label $name m2 [expr {$x - 0.10}] $bottom [expr {$x + 0.10}] $top \
            $index $class signal
        incr index
    }
    return $index
}

proc cml_save {name} {
    select clear
    box 0 0 0 0
    save $name
    writeall force
}

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

# Gate pitch is the gate length plus 0.11 um to each 0.16 um contact.
# Gate straps are poly bars of strap_width.
set end_margin  0.15
set strap_width 0.16

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc gate_pitch {length} {
    return [expr {$length + 0.38}]
}

# Metal2 track k and the first track right of x
proc track {k} {
    return [snap5 [expr {0.24 + 0.48 * $k}]]
}

proc first_track_after {x} {
    return [expr {int(ceil(($x - 0.24) / 0.48 - 1e-6))}]
}

# First source and drain region of a merged pair, whose shared middle
# region is always a source
proc first_drain {fingers} {
    return [expr {$fingers % 2 == 0 ? 1 : 0}]
}

proc first_source {fingers} {
    return [expr {$fingers % 2 == 0 ? 0 : 1}]
}

# x of the contact centre of region j of a row starting at x0
proc region_x {x0 j {length 0.13}} {
    global end_margin
    return [snap5 [expr {$x0 + $end_margin + [gate_pitch $length] * $j}]]
}

# x of the left edge of gate k
proc gate_x {x0 k {length 0.13}} {
    return [snap5 [expr {$x0 + 0.34 + [gate_pitch $length] * $k}]]
}

proc row_length {gates {length 0.13}} {
    return [snap5 [expr {0.30 + [gate_pitch $length] * $gates}]]
}

# Diffusion (n unless given) with a contact in every source and drain
# region
proc diff_row {x0 y0 width gates {length 0.13} {diffusion ndiff} {contact ndc}} {
    set x1 [expr {$x0 + [row_length $gates $length]}]
    rect $diffusion $x0 $y0 $x1 [expr {$y0 + $width}]
    for {set j 0} {$j <= $gates} {incr j} {
        set cx [region_x $x0 $j $length]
        rect $contact [expr {$cx - 0.08}] [expr {$y0 + 0.07}] \
            [expr {$cx + 0.08}] [expr {$y0 + $width - 0.07}]
        rect m1 [expr {$cx - 0.13}] [expr {$y0 + 0.07}] \
            [expr {$cx + 0.13}] [expr {$y0 + $width - 0.07}]
    }
}

# Contact of the region at x cut back between y1 and y2, where the region
# runs under a rail that it must not touch.  Erasing the contact takes the
# rail's Metal1 with it, so the rail is painted back from rail_y1 to rail_y2.
proc contact_cut {x y1 y2 rail_y1 rail_y2 {diffusion ndiff} {contact ndc}} {
    set left [expr {$x - 0.13 + $::x_shift}]
    box ${left}um ${y1}um [expr {$left + 0.26}]um ${y2}um
    erase $contact
    erase m1
    rect $diffusion [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rect m1 [expr {$x - 0.13}] $rail_y1 [expr {$x + 0.13}] $rail_y2
}

# Gate finger k from y1 to y2
proc finger {x0 k y1 y2 {length 0.13}} {
    set gx [gate_x $x0 $k $length]
    rect poly $gx $y1 [expr {$gx + $length}] $y2
}

# Poly contact with Metal1 and via1 to Metal2 on top
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] \
        [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] \
        [expr {$x + 0.08}] [expr {$y + 0.08}]
    via1 $x $y
}

# Via1, 0.20 um square, with 0.08 um of Metal1 and 0.05 um of Metal2
# past its ends
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] \
        [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] \
        [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] \
        [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Vertical Metal1 strip from a contact region to y2
proc region_strap {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Straight rppd body along x with a contact head at each end
proc rppd_x {x1 y width length} {
    set x2 [expr {$x1 + $length}]
    set y2 [expr {$y + $width}]
    rect ppolyres $x1 $y $x2 $y2
    foreach {head_x side} [list $x1 -1 $x2 1] {
        set outer [expr {$head_x + $side * 0.43}]
        rect poly [expr {min($head_x, $outer)}] $y [expr {max($head_x, $outer)}] $y2
        set cx [expr {$head_x + $side * 0.28}]
        rect pc [expr {$cx - 0.08}] [expr {$y + 0.07}] \
            [expr {$cx + 0.08}] [expr {$y2 - 0.07}]
        rect m1 [expr {$cx - 0.13}] [expr {$y + 0.07}] \
            [expr {$cx + 0.13}] [expr {$y2 - 0.07}]
    }
}

# ----------------------------------------------------------------------
# Bias rail access
# ----------------------------------------------------------------------

# Via2 with the 0.05 um end enclosures on Metal2 and Metal3
proc via2 {x y} {
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.15}] \
        [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.10}] [expr {$y - 0.15}] \
        [expr {$x + 0.10}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] \
        [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# ----------------------------------------------------------------------
# Vertical resistors
# ----------------------------------------------------------------------

# Straight rppd body along y with a contact head at each end.  The heads'
# contacts and Metal1 run across the full width, so a wide load reaches
# its wire through a strap as wide as the resistor.
proc rppd_y {x y1 width length} {
    set x2 [expr {$x + $width}]
    set y2 [expr {$y1 + $length}]
    rect ppolyres $x $y1 $x2 $y2
    foreach {head_y side} [list $y1 -1 $y2 1] {
        set outer [expr {$head_y + $side * 0.43}]
        rect poly $x [expr {min($head_y, $outer)}] $x2 [expr {max($head_y, $outer)}]
        set cy [expr {$head_y + $side * 0.28}]
        rect pc [expr {$x + 0.07}] [expr {$cy - 0.08}] \
            [expr {$x2 - 0.07}] [expr {$cy + 0.08}]
        rect m1 [expr {$x + 0.07}] [expr {$cy - 0.13}] \
            [expr {$x2 - 0.07}] [expr {$cy + 0.13}]
    }
}
