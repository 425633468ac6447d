# ----------------------------------------------------------------------
# lvs_verdict.tcl
# Fails unless Netgen matched the circuits uniquely
# ----------------------------------------------------------------------

set report [lindex $argv 0]
if {$report eq "" || ![file readable $report]} {
    puts stderr "lvs_verdict: no report $report"
    exit 2
}
set handle [open $report]
set text [read $handle]
close $handle

set final ""
foreach line [split $text \n] {
    if {[string match "Final result:*" $line]} {
        set final $line
    }
}
if {$final eq ""} {
    puts stderr "lvs_verdict: $report has no final result"
    exit 1
}

# top cell's pin table, which Netgen calls equivalent even when a pin
# has no partner, so every row is read
set pins {}
set start [lsearch -all -exact [split $text \n] "Subcircuit pins:"]
if {$start eq ""} {
    puts stderr "lvs_verdict: $report has no pin table"
    exit 1
}
foreach line [lrange [split $text \n] [expr {[lindex $start end] + 3}] end] {
    if {[regexp {^-+$} $line]} {
        break
    }
    lappend pins $line
}
foreach line $pins {
    if {[string first "(no matching pin)" $line] >= 0 || \
            [string first "**Mismatch**" $line] >= 0} {
        puts stderr "lvs_verdict: $report: pins differ: [string trim $line]"
        exit 1
    }
}

# a cell with no devices (the tap) is judged on its pins alone
set empty [expr {[string match "*has no elements*" $final] && \
    [string first "Cell pin lists are equivalent." $text] >= 0}]
if {!$empty && ([string first "Property errors" $text] >= 0 || \
        ![string match "*Circuits match uniquely.*" $final])} {
    puts stderr "lvs_verdict: $report: $final"
    exit 1
}
puts "lvs: [file rootname [file tail $report]] matches"
