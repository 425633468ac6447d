# ----------------------------------------------------------------------
# figures.test
# Figure parser of the ngspice benches
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]

set latch {swing_mv voh_drop_mv hold_voh_drop_mv idd_ma ck_off_share_pct ck_density_ma_um}

# latch bench figures
test latch-figures {every figure of the latch bench} -body {
    set figures [figures::read [file join $cases lat_x1_run.out] $latch]
    list [dict get $figures voh_drop_mv] [dict get $figures hold_voh_drop_mv] \
        [dict get $figures idd_ma] [dict get $figures ck_off_share_pct] \
        [dict get $figures ck_density_ma_um]
} -result {18.3 41.2 0.9105 3.7 0.2275}

test latch-swing-order {both swings, in printed order} -body {
    dict get [figures::read [file join $cases lat_x1_run.out] $latch] swing_mv
} -result {261.5 348.0}

test meas-fields {meas fields after the value} -body {
    dict get [figures::read [file join $cases lat_x1_run.out] $latch] tck_rise
} -result 2.51e-11

test latch-garbled {a figure without a number fails} -body {
    figures::read [file join $cases lat_x1_garbled.out] $latch
} -returnCodes error -match glob -result {*line 19: no number*hold_voh_drop_mv*}

test latch-missing {a missing figure fails} -body {
    figures::read [file join $cases lat_x1_missing.out] $latch
} -returnCodes error -result {figures: missing figure ck_density_ma_um}

test no-output {a missing output file fails} -body {
    figures::read [file join $cases no_such.out] $latch
} -returnCodes error -match glob -result {figures: no output *}

# number forms
test forms {plain, signed and e-notation values} -body {
    dict values [figures::parse "a = 250\nb = -4.5\nc = 1.23e-03\nd = .5\ne = 7.\nf = +2E+2"]
} -result {250.0 -4.5 0.00123 0.5 7.0 200.0}

test suffix {an SI suffix is refused} -body {
    figures::parse "idd_ma = 910u"
} -returnCodes error -match glob -result {*no number*}

test not-a-number {nan is refused} -body {
    figures::parse "swing_mv = nan"
} -returnCodes error -match glob -result {*no number*}

test empty-value {a name with no value fails} -body {
    figures::parse "swing_mv =" swing_mv
} -returnCodes error -match glob -result {*line 1: no number*}

test bare-name {a required name without = fails} -body {
    figures::parse "swing_mv 250" swing_mv
} -returnCodes error -match glob -result {*line 1: garbled*}

test trailing-words {words after the value fail} -body {
    figures::parse "swing_mv = 250 mV"
} -returnCodes error -match glob -result {*line 1: garbled*}

test ngspice-lines {ngspice's own lines are not figures} -body {
    figures::parse "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 4012"
} -result {}

cleanupTests
