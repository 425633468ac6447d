# ----------------------------------------------------------------------
# lat_fingers.test
# Clock finger study deck of cml_lat_x1
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]

set deck [file join $root bench decks cml_lat_x1_fingers.sp]
set cdl  [file join $root cdl cml_lat_x1.cdl]
set figure_names {idd_narrow_ma idd_wide_ma swing_narrow_mv swing_wide_mv current_loss_pct}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# Device lines of one subcircuit, by instance name, spaces collapsed
proc device_lines {text cell} {
    if {![regexp -nocase "\\.SUBCKT\\s+$cell\\s\[^\n\]*\n(.*?)\n\\.ENDS" $text -> body]} {
        error "lat_fingers: no subcircuit $cell"
    }
    set devices [dict create]
    foreach line [split $body \n] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            dict set devices X$name [regsub -all {\s+} [string trim $rest] " "]
        }
    }
    if {[dict size $devices] == 0} {
        error "lat_fingers: no devices in $cell"
    }
    return $devices
}

# Devices where the copy differs from the schematic, beside the clock pair,
# whose copy must have half the fingers at twice the width
proc differences {schematic copy} {
    set cell [device_lines $schematic cml_lat_x1]
    set wide [device_lines $copy lat_wide_fingers]
    set found {}
    foreach name [lsort -unique [concat [dict keys $cell] [dict keys $wide]]] {
        if {![dict exists $cell $name] || ![dict exists $wide $name]} {
            lappend found $name
            continue
        }
        if {$name in {XMCKP XMCKN}} {
            if {![regexp { w=([0-9.]+)u l=(\S+) m=([0-9]+)$} [dict get $cell $name] -> width length count] \
                    || $count % 2 != 0} {
                error "lat_fingers: $name of the schematic has no even finger count"
            }
            set expected [regsub { w=\S+ l=\S+ m=\S+$} [dict get $cell $name] \
                [format { w=%gu l=%s m=%d} [expr {2 * $width}] $length [expr {$count / 2}]]]
            if {[dict get $wide $name] ne $expected} {
                lappend found $name
            }
        } elseif {[dict get $wide $name] ne [dict get $cell $name]} {
            lappend found $name
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# The deck with the schematic at typical 27 C, in a scratch folder where
# the kit's .spiceinit loads the OSDI models
proc run_deck {text {cell ""}} {
    global cdl
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    file copy [file join $models .spiceinit] $folder
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set handle [open [file join $folder wrapper.sp] w]
    puts $handle "* lat_fingers wrapper"
    puts $handle ".param vdd = 1.2"
    puts $handle ".temp 27"
    puts $handle ".lib [file join $models models cornerMOSlv.lib] mos_tt"
    puts $handle ".lib [file join $models models cornerRES.lib] res_typ"
    if {$cell eq ""} {
        puts $handle ".include $cdl"
    } else {
        puts $handle $cell
    }
    puts -nonewline $handle $body
    close $handle

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    catch {exec ngspice -b wrapper.sp 2>@1} output
    cd $here
    file delete -force $folder
    return $output
}

proc deck_figures {} {
    global deck_output deck figure_names
    if {![info exists deck_output]} {
        set deck_output [run_deck [read_text $deck]]
    }
    figures::parse $deck_output $figure_names
}

proc value {figures name} {
    lindex [dict get $figures $name] 0
}

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test copy-matches {the wide-finger copy differs from the schematic only in its clock fingers} -body {
    differences [read_text $cdl] [read_text $deck]
} -result {}

test copy-quad-changed {a copy whose quad differs is reported} -body {
    set copy [regsub {(XMQP\s+QP QN\s+SQ\s+VSS sg13_lv_nmos w=)1.0u} [read_text $deck] {\10.9u}]
    differences [read_text $cdl] $copy
} -result XMQP

test copy-clock-unchanged {a copy that keeps the drawn clock fingers is reported} -body {
    set copy [regsub {(XMCKN SQ CKN VSS VSS sg13_lv_nmos) w=1.88u l=0.13u m=4} [read_text $deck] \
        {\1 w=0.94u l=0.13u m=8}]
    differences [read_text $cdl] $copy
} -result XMCKN

test copy-device-missing {a copy without a load resistor is reported} -body {
    set copy [regsub -line {^XRN .*$} [read_text $deck] ""]
    differences [read_text $cdl] $copy
} -result XRN

test copy-no-subckt {a deck without the copy fails} -body {
    differences [read_text $cdl] [regsub -all {lat_wide_fingers} [read_text $deck] other]
} -returnCodes error -result {lat_fingers: no subcircuit lat_wide_fingers}

test figures-all {the deck prints every figure once} -body {
    set figures [deck_figures]
    lmap name $figure_names {llength [dict get $figures $name]}
} -result {1 1 1 1 1}

test figures-sense {narrow fingers carry less current and swing than wide ones} -body {
    set figures [deck_figures]
    list [expr {[value $figures idd_narrow_ma] < [value $figures idd_wide_ma]}] \
        [expr {[value $figures swing_narrow_mv] < [value $figures swing_wide_mv]}]
} -result {1 1}

# The loss is recomputed from the printed currents, which a doubled or
# inverted ratio in the deck would miss by far more than 0.01 points
test figures-loss {the current loss follows from the two currents} -body {
    set figures [deck_figures]
    set expected [expr {(1 - [value $figures idd_narrow_ma] / [value $figures idd_wide_ma]) * 100}]
    expr {abs([value $figures current_loss_pct] - $expected) < 0.01}
} -result 1

# A latch at 1.2 V that conducts well under 1.2 mA or over 1.7 mA is not
# the schematic's: the latch bench measures 1.40 to 1.45 mA on the
# schematic at typical
test figures-range {the drawn latch's current lies in its typical range} -body {
    set current [value [deck_figures] idd_narrow_ma]
    expr {$current > 1.2 && $current < 1.7}
} -result 1

test no-cell {a deck without the latch prints no figures} -body {
    set output [run_deck [read_text $deck] "* no cell"]
    list [string match {*Error*} $output] [catch {figures::parse $output {idd_narrow_ma}}]
} -result {1 1}

cleanupTests
