# ----------------------------------------------------------------------
# bias_bench.test
# Bias benches run on behavioural stubs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]

set spec_deck [file join $root bench decks cml_bias.sp]
set copy_deck [file join $root bench decks cml_bias_copy.sp]
set stub      [file join $cases bias_stub.sp]
set tail_stub [file join $cases bias_tail_stub.sp]
set no_op     [file join $cases bias_no_op_stub.sp]

set spec_figures {headroom_mv idd_ma vbias_mv iref_ua}
set copy_figures {copy_err_pct_200mV copy_err_pct_250mV copy_err_pct_300mV copy_err_pct_400mV
    copy_err_pct_500mV copy_err_pct_600mV vbias_mv}

# Wrapper deck run in batch, with the deck's title line dropped
proc run_bench {deck includes drop offset idd} {
    set folder [scratch]
    set text [read_text $deck]
    set body [string range $text [expr {[string first \n $text] + 1}] end]

    set wrapper [file join $folder wrapper.sp]
    set handle [open $wrapper w]
    puts $handle "* bias_bench wrapper"
    puts $handle ".param vdd = 1.2"
    puts $handle ".param stub_drop = $drop stub_offset = $offset stub_idd = $idd"
    foreach include $includes {
        puts $handle ".include $include"
    }
    puts -nonewline $handle $body
    close $handle

    catch {exec ngspice -b $wrapper 2>@1} output
    file delete -force $folder
    return $output
}

proc close_to {value expected {relative 2e-5}} {
    expr {abs($value - $expected) <= $relative * abs($expected) + 1e-9}
}

# Figures against expected values, a list of mismatches
proc compare {figures expected} {
    set misses {}
    dict for {name want} $expected {
        set printed [dict get $figures $name]
        if {[llength $printed] != 1 || ![close_to $printed $want]} {
            lappend misses "$name $printed not $want"
        }
    }
    return $misses
}

# Expected spec figures at VDD 1.2 V, the source's 0.19 V compliance
proc spec_expected {drop offset idd} {
    dict create \
        headroom_mv [expr {1000.0 * ($drop + $offset)}] \
        idd_ma      [expr {1000.0 * $idd}] \
        vbias_mv    [expr {1000.0 * (1.2 - $drop - $offset)}] \
        iref_ua     [expr {100.0 * min(1.0, $drop / 0.19)}]
}

# ----------------------------------------------------------------------
# Spec bench
# ----------------------------------------------------------------------

test spec-level {VBIAS at a known level gives its headroom, IREF stays out of idd_ma} -body {
    set output [run_bench $spec_deck [list $stub] 0.45 0.05 37e-6]
    compare [figures::parse $output $spec_figures] [spec_expected 0.45 0.05 37e-6]
} -result {}

test spec-compliance {IREF 180 mV under VDD gets less than 100 uA} -body {
    set output [run_bench $spec_deck [list $stub] 0.18 0 0]
    set figures [figures::parse $output $spec_figures]
    list [compare $figures [spec_expected 0.18 0 0]] \
        [expr {[dict get $figures iref_ua] < 100}] [expr {[dict get $figures headroom_mv] < 190}]
} -result {{} 1 1}

test spec-inside {IREF 200 mV under VDD gets the full 100 uA} -body {
    set output [run_bench $spec_deck [list $stub] 0.20 0 0]
    set figures [figures::parse $output $spec_figures]
    list [compare $figures [spec_expected 0.20 0 0]] [dict get $figures iref_ua]
} -result {{} 100.0}

test spec-no-cell {a deck without the cell prints no figures} -body {
    set output [run_bench $spec_deck {} 0.45 0 0]
    figures::parse $output $spec_figures
} -returnCodes error -result {figures: missing figure headroom_mv}

test spec-no-op {a cell with no operating point prints no figures} -body {
    set output [run_bench $spec_deck [list $no_op] 0.45 0 0]
    list [regexp -line {^Error: cml_bias bench, no operating point} $output] \
        [catch {figures::parse $output $spec_figures} message] $message
} -result {1 1 {figures: missing figure headroom_mv}}

# ----------------------------------------------------------------------
# Tail copy study
# ----------------------------------------------------------------------

# The stub's tails carry 1 mA at 0.5 V on the drain, 20 percent more per
# volt, whatever IREF is
proc copy_expected {iref_ua vbias_mv} {
    set expected [dict create vbias_mv $vbias_mv]
    foreach drain {200 250 300 400 500 600} {
        set tail [expr {1000.0 * (1 + 0.2 * ($drain / 1000.0 - 0.5))}]
        dict set expected copy_err_pct_${drain}mV [expr {100.0 * ($tail / (10 * $iref_ua) - 1)}]
    }
    return $expected
}

test copy-full {tails against 10 x 100 uA} -body {
    set output [run_bench $copy_deck [list $stub $tail_stub] 0.50 0.03 0]
    compare [figures::parse $output $copy_figures] [copy_expected 100.0 670.0]
} -result {}

test copy-short {tails against 10 x the 80 uA that a short source delivers} -body {
    set output [run_bench $copy_deck [list $stub $tail_stub] 0.152 0.03 0]
    compare [figures::parse $output $copy_figures] [copy_expected 80.0 1018.0]
} -result {}

test copy-no-cell {a study without the cell prints no figures} -body {
    set output [run_bench $copy_deck [list $tail_stub] 0.50 0 0]
    figures::parse $output $copy_figures
} -returnCodes error -result {figures: missing figure copy_err_pct_200mV}

cleanupTests
