# ----------------------------------------------------------------------
# draw.tcl
# Runs one drawing script in the current folder and quits
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout $::env(CELL).tcl]
quit -noprompt
