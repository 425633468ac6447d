# ----------------------------------------------------------------------
# sweep_ft.test
# fT sweep: peak finder, parser, options and one run
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set sweep [file join $root bench sweep_ft.tcl]
source $sweep
source [file join $root tests common.tcl]

set sample [read_text [file join $cases sweep_ft_run.out]]
set sample_points {0.780000 0.800000 0.820000}

# Relative limit of the run against the hand calculation
set hand_limit 0.05

# Exit code and output of the script in its own process
proc script {args} {
    run_script $::sweep {*}$args
}

proc relative_miss {name value reference limit} {
    if {abs($value - $reference) > $limit * abs($reference)} {
        return "$name $value against $reference, more than [expr {100 * $limit}] %"
    }
    return ""
}

# ----------------------------------------------------------------------
# Peak finder
# ----------------------------------------------------------------------

test peak-falling-side {lower right neighbour} -body {
    sweep_ft::peak {10 30 40 50 49 20}
} -result 3

test peak-rising-side {lower left neighbour} -body {
    sweep_ft::peak {20 49 50 40 30 10}
} -result 2

test peak-second {peak one point inside the lower end} -body {
    list [sweep_ft::peak {49 50 40}] [sweep_ft::peak {40 50 49}]
} -result {1 1}

test peak-lower-end {greatest first is no peak} -body {
    sweep_ft::peak {50 49 40}
} -returnCodes error -result {sweep_ft: greatest fT at the lower end of the sweep, no peak inside}

test peak-upper-end {greatest last is no peak} -body {
    sweep_ft::peak {40 49 50}
} -returnCodes error -result {sweep_ft: greatest fT at the upper end of the sweep, no peak inside}

test peak-single {one point is at the lower end} -body {
    sweep_ft::peak {50}
} -returnCodes error -result {sweep_ft: greatest fT at the lower end of the sweep, no peak inside}

test peak-tie-inside {equal greatest values inside, the first is taken} -body {
    sweep_ft::peak {40 50 50 45}
} -result 1

test peak-tie-end {a greatest value also at the upper end counts as that end} -body {
    sweep_ft::peak {40 50 45 50}
} -returnCodes error -result {sweep_ft: greatest fT at the upper end of the sweep, no peak inside}

test peak-empty {an empty series fails} -body {
    sweep_ft::peak {}
} -returnCodes error -result {sweep_ft: empty fT series}

test peak-garbled {a garbled value fails} -body {
    sweep_ft::peak {40 5O 49}
} -returnCodes error -result {sweep_ft: garbled fT value '5O' at point 1}

test peak-nan {NaN is garbled} -body {
    sweep_ft::peak {40 NaN 49}
} -returnCodes error -result {sweep_ft: garbled fT value 'NaN' at point 1}

# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

test parse-sample {three rows in sweep order} -body {
    sweep_ft::parse $sample $sample_points
} -result {{0.780000 7.630129057e-5 0.0004557930608 1.725381353e-15} {0.800000 8.570010465e-5 0.0004839229029 1.73666224e-15} {0.820000 9.565101758e-5 0.0005109748962 1.747607915e-15}}

test table-sample {ID/W and fT of the sample at 2 um} -body {
    lmap row [sweep_ft::table [sweep_ft::parse $sample $sample_points] 2.0] {
        lassign $row density vgs ft
        format "%.5f %s %.3f" $density $vgs $ft
    }
} -result {{0.03815 0.780000 42.044} {0.04285 0.800000 44.349} {0.04783 0.820000 46.535}}

test parse-missing-line {one Cgg line missing fails} -body {
    set text [regsub -line {^sweep_cgg = 1.736662240e-15$} $sample ""]
    sweep_ft::parse $text $sample_points
} -returnCodes error -result {sweep_ft: 2 values of sweep_cgg, expected 3}

test parse-missing-figure {no gm at all fails} -body {
    set text [regsub -all -line {^sweep_gm = .*$} $sample ""]
    sweep_ft::parse $text $sample_points
} -returnCodes error -result {figures: missing figure sweep_gm}

test parse-garbled {a garbled number fails} -body {
    set text [string map {4.839229029e-04 4.839229029x-04} $sample]
    sweep_ft::parse $text $sample_points
} -returnCodes error -result {figures: line 37: no number in 'sweep_gm = 4.839229029x-04'}

test parse-short {a table one point short fails} -body {
    sweep_ft::parse $sample {0.780000 0.800000 0.820000 0.840000}
} -returnCodes error -result {sweep_ft: 3 values of sweep_vgs, expected 4}

test parse-truncated {output cut after the second point fails} -body {
    set text [string range $sample 0 [string first "sweep_vgs = 8.2" $sample]-1]
    sweep_ft::parse $text $sample_points
} -returnCodes error -result {sweep_ft: 2 values of sweep_vgs, expected 3}

test parse-wrong-point {a point at another VGS fails} -body {
    sweep_ft::parse $sample {0.780000 0.800000 0.840000}
} -returnCodes error -result {sweep_ft: point at VGS 0.82 V, expected 0.840000 V}

test parse-sign {a negative Cgg fails} -body {
    set text [string map {{sweep_cgg = 1.725} {sweep_cgg = -1.725}} $sample]
    sweep_ft::parse $text $sample_points
} -returnCodes error -result {sweep_ft: cgg -1.725381353e-15 at VGS 0.780000 V is not positive}

test parse-error-line {an ngspice error fails the output} -body {
    sweep_ft::parse "Error: RHS \"-i(vdrain)\" invalid\n$sample" $sample_points
} -returnCodes error -result {sweep_ft: ngspice reports 'Error: RHS "-i(vdrain)" invalid'}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

test options-default {defaults} -body {
    set settings [sweep_ft::options {}]
    list $settings [llength [sweep_ft::points $settings]]
} -result {{corner tt temp 27.0 width 1.0 start 0.2 stop 1.4 step 0.02} 61}

test options-given {every option} -body {
    sweep_ft::options {-corner ss -temp -40 -width 2 -start 0.5 -stop 1.08 -step 0.01}
} -result {corner ss temp -40.0 width 2.0 start 0.5 stop 1.08 step 0.01}

test options-width-limit {0.15 um passes, 0.149 um fails} -body {
    list [dict get [sweep_ft::options {-width 0.15}] width] \
        [catch {sweep_ft::options {-width 0.149}} message] $message
} -result {0.15 1 {sweep_ft: -width 0.149 um is below the kit's minimum 0.15 um}}

test options-point-limit {1001 points pass, 1002 fail} -body {
    list [llength [sweep_ft::points [sweep_ft::options {-start 0 -stop 1.0 -step 0.001}]]] \
        [catch {sweep_ft::options {-start 0 -stop 1.001 -step 0.001}} message] $message
} -result {1001 1 {sweep_ft: 1002 points, at most 1001}}

test options-grid {a stop off the grid fails} -body {
    sweep_ft::options {-stop 1.01}
} -returnCodes error -result {sweep_ft: -stop 1.01 V is not on the 0.02 V grid from 0.2 V}

test options-order {stop at start fails} -body {
    sweep_ft::options {-start 0.8 -stop 0.8}
} -returnCodes error -result {sweep_ft: -stop 0.8 V must be above -start 0.8 V}

test options-step {zero step fails} -body {
    sweep_ft::options {-step 0}
} -returnCodes error -result {sweep_ft: -step 0.0 V must be positive}

test options-corner {a wrong corner fails with a non-zero exit} -body {
    script -corner xx
} -result {1 {sweep_ft: unknown corner 'xx', expected tt, ss or ff}}

test options-temp {a non-numeric temperature fails with a non-zero exit} -body {
    script -temp hot
} -result {1 {sweep_ft: -temp needs a number, got 'hot'}}

test options-missing {a missing value fails with a non-zero exit} -body {
    script -corner ss -temp
} -result {1 {sweep_ft: option -temp needs a value}}

test options-unknown {an unknown option fails with a non-zero exit} -body {
    script -vds 0.6
} -result {1 {sweep_ft: unknown option '-vds', expected -corner, -temp, -width, -start, -stop or -step}}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

test deck-corner {model section, temperature and device of the deck} -body {
    set text [sweep_ft::deck [sweep_ft::options {-corner ss -temp 125 -width 2}] models]
    list [regexp -line -inline {^\.lib .*$} $text] [regexp -line -inline {^\.temp .*$} $text] \
        [regexp -line -inline {^XM .*$} $text] [regexp -line -inline {^Vdrain .*$} $text]
} -result {{{.lib models/models/cornerMOSlv.lib mos_ss}} {{.temp 125.0}} {{XM     D G 0 0 sg13_lv_nmos w=2.0u l=0.13u}} {{Vdrain D 0 0.6}}}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Hand reference at one VGS: gm as the central difference of the DC
# drain current over +-5 mV, Cgg as the model's intrinsic gate
# capacitance plus both overlap capacitances at the operating point.
proc hand_reference {vgs width} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    file copy [file join $models .spiceinit] $folder
    set device @n.xm.nsg13_lv_nmos
    set handle [open [file join $folder hand.sp] w]
    puts $handle "* sweep_ft hand reference
.lib [file join $models models cornerMOSlv.lib] mos_tt
.temp 27
Vdrain D 0 0.6
Vgate  G 0 $vgs
XM     D G 0 0 sg13_lv_nmos w=${width}u l=0.13u
.control
set num_threads=1
set numdgt=9
alter vgate dc = [expr {$vgs - 0.005}]
op
let hand_id_low = -i(vdrain)
print hand_id_low
alter vgate dc = [expr {$vgs + 0.005}]
op
let hand_id_high = -i(vdrain)
print hand_id_high
alter vgate dc = $vgs
op
let hand_id = -i(vdrain)
let hand_cgg = ${device}\[cgg\] + ${device}\[cgsol\] + ${device}\[cgdol\]
print hand_id hand_cgg
.endc
.end"
    close $handle

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b hand.sp 2>@1} output]
    cd $here
    file delete -force $folder
    if {$status} {
        error "sweep_ft.test: hand reference run failed: $output"
    }
    set figures [figures::parse $output {hand_id_low hand_id_high hand_id hand_cgg}]
    dict with figures {}
    set gm [expr {($hand_id_high - $hand_id_low) / 0.01}]
    list [expr {1e3 * $hand_id / $width}] [expr {$gm / (2 * acos(-1) * $hand_cgg) / 1e9}]
}

# The two routes differ by the finite difference's error (below 0.1 %
# at 5 mV) and the gate resistance at 100 MHz (omega Rg Cgg near 1e-4),
# so 5 % leaves margin yet catches a factor of 2, a lost overlap
# capacitance (a third of Cgg) or a width error at 2 um.
test run-hand {ID/W and fT at 0.80 V, 2 um, against the hand reference} -body {
    set ::env(PDK) nokit
    set settings [sweep_ft::options {-width 2 -start 0.78 -stop 0.82 -step 0.02}]
    set row [lindex [sweep_ft::table [sweep_ft::run $settings] 2.0] 1]
    lassign $row density vgs ft
    lassign [hand_reference 0.80 2.0] hand_density hand_ft
    list $vgs [relative_miss density $density $hand_density $hand_limit] \
        [relative_miss ft $ft $hand_ft $hand_limit]
} -result {0.800000 {} {}}

test hand-limit {just past 5 % either way misses, just within passes} -body {
    list [relative_miss ft 46.19 44.0 0.05] [relative_miss ft 46.21 44.0 0.05] \
        [relative_miss ft 41.81 44.0 0.05] [relative_miss ft 41.79 44.0 0.05]
} -result {{} {ft 46.21 against 44.0, more than 5.0 %} {} {ft 41.79 against 44.0, more than 5.0 %}}

test run-peak {a short sweep across the tt peak} -body {
    lassign [script -start 1.10 -stop 1.26 -step 0.04] status output
    list $status [llength [regexp -all -line -inline {^\s+\S+\s+1\.[0-9]{3}\s+\S+$} $output]] \
        [regexp -line -inline {^peak fT: .*VGS 1.180 V.*$} $output]
} -match glob -result {0 5 {{peak fT: *ID/W 0.33* mA/um, VGS 1.180 V, fT 63.* GHz}}}

test run-no-peak {fT still rising at the stop fails with a non-zero exit} -body {
    lassign [script -start 0.78 -stop 0.82] status output
    list $status [lindex [split $output \n] end]
} -result {1 {sweep_ft: greatest fT at the upper end of the sweep, no peak inside}}

test run-no-ngspice {no ngspice on the path fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [scratch]
    set status [catch {sweep_ft::run [sweep_ft::options {-start 0.78 -stop 0.82}]} message]
    file delete -force $::env(PATH)
    set ::env(PATH) $path
    if {[regexp {output in (\S+)$} $message -> folder]} {
        file delete -force $folder
    }
    list $status [string match "sweep_ft: ngspice failed (*" $message]
} -result {1 1}

cleanupTests
