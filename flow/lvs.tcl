# ----------------------------------------------------------------------
# lvs.tcl
# Netgen comparison of a cell against its CDL
# ----------------------------------------------------------------------

foreach name {layout schematic cell setup report} {
    set $name $::env(LVS_[string toupper $name])
}

# Netgen 1.5 does not know the .cdl extension, so name the format
set first  [readnet spice $layout]
set second [readnet spice $schematic]
lvs "$first $cell" "$second $cell" $setup $report
