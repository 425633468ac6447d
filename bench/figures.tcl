# ----------------------------------------------------------------------
# figures.tcl
# Figures printed by an ngspice bench
# ----------------------------------------------------------------------

package provide vulpine::figures 1.0

namespace eval figures {
    namespace export parse read

    # plain or e-notation, as print and meas write them
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable line   {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$}
    variable extra  {^([A-Za-z_][A-Za-z0-9_]*)=\s*(\S+)\s*(.*)$}
}

# Every "name = value" line of the text, as a dict of value lists in
# printed order.  A value with an SI suffix (250m) is refused, because
# ngspice print and meas never write one and echo prints it unread.
# Trailing meas fields (targ= 1e-9 trig= 2e-9) are allowed.
proc figures::parse {text {required {}}} {
    variable number
    variable line
    variable extra

    set figures [dict create]
    set count 0
    foreach row [split $text \n] {
        incr count
        set row [string trimright $row \r]

        # figure lines
        if {[regexp $line $row -> name rest]} {
            set value [lindex [split $rest] 0]
            set tail  [string trim [string range $rest [string length $value] end]]
            if {![regexp $number $value]} {
                error "figures: line $count: no number in '$row'"
            }
            while {$tail ne ""} {
                if {![regexp $extra $tail -> field fieldvalue tail] || \
                        ![regexp $number $fieldvalue]} {
                    error "figures: line $count: garbled '$row'"
                }
            }
            dict lappend figures $name [expr {double($value)}]
            continue
        }

        # a required name on a line of another form
        set first [lindex [split [string trim $row] " \t=:"] 0]
        if {$first in $required} {
            error "figures: line $count: garbled '$row'"
        }
    }

    # every required figure
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "figures: missing figure $name"
        }
    }
    return $figures
}

proc figures::read {path {required {}}} {
    if {![file readable $path]} {
        error "figures: no output $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return [parse $text $required]
}
