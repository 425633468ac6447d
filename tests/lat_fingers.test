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
set figure_names {idd_four_ma idd_two_ma swing_four_mv swing_two_mv current_loss_pct}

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
# whose copy must have two fingers of 1.75 um
proc differences {schematic copy} {
    set cell [device_lines $schematic cml_lat_x1]
    set two  [device_lines $copy lat_two_fingers]
    set found {}
    foreach name [lsort -unique [concat [dict keys $cell] [dict keys $two]]] {
        if {![dict exists $cell $name] || ![dict exists $two $name]} {
            lappend found $name
            continue
        }
        if {$name in {XMCKP XMCKN}} {
            set expected [regsub { w=\S+ l=(\S+) m=\S+} [dict get $cell $name] { w=1.75u l=\1 m=2}]
            if {[dict get $two $name] ne $expected} {
                lappend found $name
            }
        } elseif {[dict get $two $name] ne [dict get $cell $name]} {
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

test copy-matches {the two-finger copy differs from the schematic only in its clock fingers} -body {
    differences [read_text $cdl] [read_text $deck]
} -result {}

test copy-quad-changed {a copy whose quad differs is reported} -body {
    set copy [regsub {(XMQP\s+QP QN\s+SQ\s+VSS sg13_lv_nmos w=)2.86u} [read_text $deck] {\12.80u}]
    differences [read_text $cdl] $copy
} -result XMQP

test copy-clock-unchanged {a copy that keeps the drawn clock fingers is reported} -body {
    set copy [regsub {(XMCKN SQ CKN VSS VSS sg13_lv_nmos) w=1.75u l=0.13u m=2} [read_text $deck] \
        {\1 w=0.875u l=0.13u m=4}]
    differences [read_text $cdl] $copy
} -result XMCKN

test copy-device-missing {a copy without a load resistor is reported} -body {
    set copy [regsub -line {^XRN .*$} [read_text $deck] ""]
    differences [read_text $cdl] $copy
} -result XRN

test copy-no-subckt {a deck without the copy fails} -body {
    differences [read_text $cdl] [regsub -all {lat_two_fingers} [read_text $deck] other]
} -returnCodes error -result {lat_fingers: no subcircuit lat_two_fingers}

test figures-all {the deck prints every figure once} -body {
    set figures [deck_figures]
    lmap name $figure_names {llength [dict get $figures $name]}
} -result {1 1 1 1 1}

test figures-sense {four narrow fingers carry less current and swing than two wide ones} -body {
    set figures [deck_figures]
    list [expr {[value $figures idd_four_ma] < [value $figures idd_two_ma]}] \
        [expr {[value $figures swing_four_mv] < [value $figures swing_two_mv]}]
} -result {1 1}

# The loss is recomputed from the printed currents, which a doubled or
# inverted ratio in the deck would miss by far more than 0.01 points
test figures-loss {the current loss follows from the two currents} -body {
    set figures [deck_figures]
    set expected [expr {(1 - [value $figures idd_four_ma] / [value $figures idd_two_ma]) * 100}]
    expr {abs([value $figures current_loss_pct] - $expected) < 0.01}
} -result 1

# A latch at 1.2 V that conducts well under 1 mA or near 1.5 mA is not
# the schematic's: the latch bench measures 1.12 to 1.19 mA after
# extraction at typical
test figures-range {the four-finger current lies in the latch's typical range} -body {
    set current [value [deck_figures] idd_four_ma]
    expr {$current > 1.0 && $current < 1.4}
} -result 1

test no-cell {a deck without the latch prints no figures} -body {
    set output [run_deck [read_text $deck] "* no cell"]
    list [string match {*Error*} $output] [catch {figures::parse $output {idd_four_ma}}]
} -result {1 1}

cleanupTests
