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

proc rect {layer x1 y1 x2 y2} {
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
        input signal
}

proc cml_save {name} {
    select clear
    box 0 0 0 0
    save $name
    writeall force
}
