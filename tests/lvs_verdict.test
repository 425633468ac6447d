# ----------------------------------------------------------------------
# lvs_verdict.test
# Verdict on Netgen reports
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lvs]

# Exit status and messages of the verdict on one report
proc verdict {report} {
    global root
    set status [catch {
        exec [info nameofexecutable] [file join $root flow lvs_verdict.tcl] $report 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# devices
test match {a matching report passes} -body {
    verdict [file join $cases match.out]
} -result {0 {lvs: match matches}}

test mismatch {a mismatching report fails} -body {
    verdict [file join $cases mismatch.out]
} -match glob -result {1 {*Netlists do not match.}}

test property {property errors fail} -body {
    verdict [file join $cases property.out]
} -match glob -result {1 {*Circuits match uniquely.}}

test extra-pin {an unmatched layout pin fails} -body {
    verdict [file join $cases extra_pin.out]
} -match glob -result {1 {*pins differ: VBIAS*(no matching pin)}}

# broken reports
test no-final {a report with no final result fails} -body {
    verdict [file join $cases truncated.out]
} -match glob -result {1 {*has no final result}}

test no-report {a missing report fails} -body {
    verdict [file join $cases no_such.out]
} -match glob -result {2 {lvs_verdict: no report *}}

test no-argument {no report named fails} -body {
    verdict ""
} -match glob -result {2 {lvs_verdict: no report*}}

# cells without devices
test tap {a tie cell with equal pins passes} -body {
    verdict [file join $cases tap.out]
} -result {0 {lvs: tap matches}}

test tap-pins {a tie cell with unequal pins fails} -body {
    verdict [file join $cases tap_no_bias.out]
} -match glob -result {1 {*pins differ: VBIAS*(no matching pin)}}

cleanupTests
