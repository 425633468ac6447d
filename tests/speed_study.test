# ----------------------------------------------------------------------
# speed_study.test
# Speed study: candidates, netlists, figures and kit runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root bench speed_study.tcl]
source $study
source [file join $root tests common.tcl]

set lat_study::runs [scratch]
set lat_study::jobs 2

proc script {args} {
    run_script $::study {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] ? "fails" : "passes"}
}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

test driver-two-stages {a two-stage driver with its defaults} -body {
    set driver [speed::driver_candidate p10-t4-r6.5+p16-t9.5-r2.5-w0.5]
    lmap stage [dict get $driver stages] {
        list [dict get $stage p] [dict get $stage t] [dict get $stage r] [dict get $stage w] \
            [dict get $stage m]
    }
} -result {{10.0 4.0 6.5 1.0 10} {16.0 9.5 2.5 0.5 16}}

test driver-finger {a pair of 2 um fingers} -body {
    dict get [lindex [dict get [speed::driver_candidate p48-f2-t5-r1.6] stages] 0] m
} -result 24

test driver-garbled {garbled, missing, repeated and extra fields fail} -body {
    lmap text {p10-t4-x6.5 p10-t4 p10-p12-t4-r6.5 p10-t4-r6.5+ p10-t4-r6.5+p1-t1-r1+p1-t1-r1
            p10-t0-r6.5 p10-t4-r6.5e p10.5-t4-r6} {
        fails {speed::driver_candidate $text}
    }
} -result {fails fails fails fails fails fails fails fails}

# Hand calculation: 0.65 V / (3.5 x 100 uA x 280 ohm per um) = 6.63 um,
# 0.68 V / (9.5 x 100 uA x 280 ohm per um) = 2.56 um, and a load twice as
# wide is twice as long for the same resistance
test driver-lists {every combination, loads from the stage swing} -body {
    set names [lmap driver [speed::driver_candidates p8,10-t3.5,4-v0.65+p16-t9.5-v0.68] {
        dict get $driver name
    }]
    lappend names [dict get [lindex [speed::driver_candidates p8-t3.5-v0.65-w2] 0] name]
} -result {p8-t3.5-r6.63+p16-t9.5-r2.56 p8-t4-r5.8+p16-t9.5-r2.56 p10-t3.5-r6.63+p16-t9.5-r2.56 p10-t4-r5.8+p16-t9.5-r2.56 p8-t3.5-w2-r13.27}

test driver-lists-garbled {a swing with a length, without a tail or an empty value fails} -body {
    lmap text {p8-t4-v0.6-r5 p8-v0.6 p8,-t4-r5 p8-t4-r5+ p8-t4-v0.6x} {
        fails {speed::driver_candidates $text}
    }
} -result {fails fails fails fails fails}

test bias-fields {density, shift and length} -body {
    set bias [speed::bias_candidate j0.025-s6.25-l0.5]
    list [dict get $bias j] [dict get $bias s] [dict get $bias l]
} -result {0.025 6.25 0.5}

test bias-pieces {a drain shift of two pieces in series} -body {
    set lines [split [speed::bias_cdl [speed::bias_candidate j0.025-s2.99-n2-l0.5]] \n]
    list [lsearch -all -inline $lines XRSH*] [fails {speed::bias_candidate j0.025-s3-n1.5}] \
        [fails {speed::bias_candidate j0.025-s3-n0}]
} -result {{{XRSH1 IREF RSH1 VSS rppd w=0.5u l=2.99u} {XRSH2 RSH1 REFD VSS rppd w=0.5u l=2.99u}} fails fails}

test bias-defaults {length and finger default to the study's tail} -body {
    set bias [speed::bias_candidate j0.05-s5]
    expr {[dict get $bias l] == $speed::tail_length && [dict get $bias f] == $speed::tail_finger}
} -result 1

# 3.5 x 100 uA at 0.05 mA/um is 7 um: seven 1 um fingers, and no whole
# count of 2 um fingers
test bias-finger {the finger width of the reference and every tail} -body {
    set bias [speed::bias_candidate j0.05-s7-l0.26-f1]
    list [speed::tail_fingers $bias 3.5] \
        [fails {speed::tail_fingers [speed::bias_candidate j0.05-s7-l0.26-f2] 3.5}] \
        [lsearch -inline [split [speed::bias_cdl $bias] \n] XMREF*]
} -result {7 fails {XMREF REFD IREF VSS VSS sg13_lv_nmos w=1u l=0.26u m=2}}

test bias-garbled {garbled, missing and zero fields fail} -body {
    lmap text {j0.05 s5 j0.05-s5-s6 j0-s5 j0.05-s5-l0 j0.05-x5 j0.05-s5-f0} {
        fails {speed::bias_candidate $text}
    }
} -result {fails fails fails fails fails fails fails}

# 9.5 x 100 uA at 0.025 mA/um is 38 um, 19 fingers of 2 um
test tail-fingers {a tail's fingers, and a width that is no whole count} -body {
    list [speed::tail_fingers [speed::bias_candidate j0.025-s6] 9.5] \
        [fails {speed::tail_fingers [speed::bias_candidate j0.025-s6] 9.6}] \
        [fails {speed::tail_fingers [speed::bias_candidate j0.03-s6] 1}]
} -result {19 fails fails}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

test cdl-garbled {unclosed, nested, stray and continued subcircuits fail} -body {
    lmap text [list ".SUBCKT a X\nR1 X 0 rppd\n" ".SUBCKT a X\n.SUBCKT b Y\n.ENDS\n.ENDS\n" \
            "XM1 A B C D sg13_lv_nmos\n" ".SUBCKT a X\nXM1 X X X X sg13_lv_nmos\n+ w=1u\n.ENDS\n" \
            ".ENDS\n"] {
        fails {speed::parse_cdl $text}
    }
} -result {fails fails fails fails fails}

set two_cells [speed::parse_cdl {
.SUBCKT inner A B VDD VSS
XM1 B A VSS VSS sg13_lv_nmos w=2.0u l=0.13u m=3
XR1 VDD B VSS rppd w=1u l=2u
.ENDS
.SUBCKT outer IN OUT VDD VSS
XI1 IN MID VDD VSS inner
XM2 OUT MID VSS VSS sg13_lv_nmos w=1.0u l=0.13u m=2
.ENDS
}]

test flatten-names {ports take the instance's nets, other nets the prefix} -body {
    lmap device [speed::flatten $two_cells outer {P Q VDD VSS} top] {
        list [dict get $device name] [dict get $device nodes]
    }
} -result {{Xtop_I1_M1 {top_MID P VSS VSS}} {Xtop_I1_R1 {VDD top_MID VSS}} {Xtop_M2 {Q top_MID VSS VSS}}}

test flatten-errors {wrong port count, a rail that is no port and an unknown model fail} -body {
    set bad_rail [speed::parse_cdl ".SUBCKT c A\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"]
    set bad_model [speed::parse_cdl ".SUBCKT c A\nXD1 A A dantenna\n.ENDS\n"]
    list [fails {speed::flatten $two_cells outer {P Q VDD} top}] \
        [fails {speed::flatten $bad_rail c {A} top}] \
        [fails {speed::flatten $bad_model c {A} top}] \
        [fails {speed::flatten $two_cells missing {A} top}]
} -result {fails fails fails fails}

# Hand calculation: top_MID touches M1's gate (6 um) and M2's gate (2
# um), so 4 + 0.2 x 8 = 5.6 fF.  P touches M1's drain, 4 + 1.2 = 5.2 fF;
# Q 4 + 0.4 = 4.4 fF.  M1's fingers of 2 um give ad = 0.38 um2 and pd =
# 2.38 um.
test parasitics-hand {junctions and wiring capacitance by hand} -body {
    set lines [speed::parasitic_lines [speed::flatten $two_cells outer {P Q VDD VSS} top]]
    list [lsearch -inline $lines Xtop_I1_M1*] [lsearch -all -inline $lines CW_*]
} -result {{Xtop_I1_M1 top_MID P VSS VSS sg13_lv_nmos w=2u l=0.13u m=3 ad=0.38p as=0.38p pd=2.38u ps=2.38u} {{CW_P P 0 5.2f} {CW_Q Q 0 4.4f} {CW_top_MID top_MID 0 5.6f}}}

test parasitics-shared {a device on a net with two terminals counts once, rails get none} -body {
    set cells [speed::parse_cdl ".SUBCKT d A VDD VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u m=5\n.ENDS\n"]
    speed::parasitic_lines [speed::flatten $cells d {A VDD VSS} top] [dict create A 10e-15]
} -result {{Xtop_M1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u m=5 ad=0.19p as=0.19p pd=1.38u ps=1.38u} {CW_A A 0 15f}}

test parasitics-extra-unknown {extra capacitance on a net no device touches fails} -body {
    fails {speed::parasitic_lines [speed::flatten $two_cells outer {P Q VDD VSS} top] \
        [dict create NONE 1e-15]}
} -result fails

test meter-drain {a meter moves the drain and reads the current into it} -body {
    lassign [speed::meter [speed::flatten $two_cells outer {P Q VDD VSS} top] {{Xtop_M2 d}}] \
        devices lines
    list [dict get [lindex $devices end] nodes] $lines
} -result {{Q_Mtop_M2 top_MID VSS VSS} {{VMtop_M2 Q Q_Mtop_M2 0}}}

test meter-errors {an unknown device or terminal fails} -body {
    set devices [speed::flatten $two_cells outer {P Q VDD VSS} top]
    list [fails {speed::meter $devices {{Xtop_M9 d}}}] [fails {speed::meter $devices {{Xtop_M2 x}}}]
} -result {fails fails}

test divider-cdl {the divider's master follows CKN and the inverted slave} -body {
    set devices [speed::latch_devices [lindex [speed::latch_candidates ck7.52-d9-q8-p4.5-r7] 0]]
    set lines [split [speed::divider_cdl $devices] \n]
    list [lsearch -inline $lines XMCKPM*] [lsearch -inline $lines XMDPM*] \
        [lsearch -inline $lines XRPS*]
} -result {{XMCKPM SDM CKN VSS VSS sg13_lv_nmos w=0.94u l=0.13u m=8} {XMDPM MN QN SDM VSS sg13_lv_nmos w=1u l=0.13u m=9} {XRPS VDD QP VDD rppd w=1u l=7u}}

test driver-cdl {stage one drives S1, stage two the outputs, tails at the bias} -body {
    set text [speed::driver_cdl [speed::driver_candidate p10-t4-r6.5+p16-t9.5-r2.5] \
        [speed::bias_candidate j0.025-s6.25-l0.5]]
    set lines [split $text \n]
    list [lsearch -inline $lines XM1P*] [lsearch -inline $lines XT2*] [lsearch -inline $lines XM2N*]
} -result {{XM1P S1N AP T1 VSS sg13_lv_nmos w=1u l=0.13u m=10} {XT2 T2 VBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u m=19} {XM2N YP S1N T2 VSS sg13_lv_nmos w=1u l=0.13u m=16}}

test bias-cdl {the reference and its drain shift} -body {
    set lines [split [speed::bias_cdl [speed::bias_candidate j0.025-s6.25-l0.5]] \n]
    list [lsearch -inline $lines XMREF*] [lsearch -inline $lines XRSH*]
} -result {{XMREF REFD IREF VSS VSS sg13_lv_nmos w=2u l=0.5u m=2} {XRSH IREF REFD VSS rppd w=0.5u l=6.25u}}

test calibration-cells {the calibration's cells as extracted} -body {
    set cells [speed::calibration_cells]
    list [lsort [dict keys $cells]] [lsearch -inline [dict get $cells cml_bias lines] XMREF*]
} -result {{cml_bias cml_buf_x1 cml_div2_x1} {XMREF REFD IREF VSS VSS sg13_lv_nmos w=1.0u l=0.26u m=2}}

# ----------------------------------------------------------------------
# Driver figures
# ----------------------------------------------------------------------

# Two-stage driver, AP high: 700 mV of swing with the high 5 mV down,
# tails 4 and 9.5 x IREF, the first pair 98 % on one side
proc driver_row {} {
    dict create stages 2 vdd 1.2 yp 1.195 yn 0.495 vbias 0.6 vgate 0.6 refd 0.28 \
        iref -100e-6 idd 1.35e-3 t1 0.4e-3 m1p 0.392e-3 m1n 0.008e-3 \
        t2 0.95e-3 m2p 0.95e-3 m2n 0.0
}

set two_stage [speed::driver_candidate p10-t4-r6.5+p16-t9.5-r2.5]

test driver-figures {swing, drop, copy, share, current and headroom by hand} -body {
    set figures [speed::driver_figures [dict create 0 [driver_row]] $::two_stage]
    lmap key {swing_min voh copy_low copy_high share off idd headroom refd} {
        format %.2f [dict get $figures $key]
    }
} -result {700.00 5.00 0.00 0.00 98.00 0.00 1.35 600.00 280.00}

test driver-copy {a tail 5 % low against n x IREF} -body {
    set row [driver_row]
    dict set row t2 [expr {0.95 * 0.95e-3}]
    set figures [speed::driver_figures [dict create 0 $row] $::two_stage]
    list [format %.2f [dict get $figures copy_low]] [format %.2f [dict get $figures copy_high]]
} -result {-5.00 0.00}

# unequal values in both orders: the worst of each sense wins
test driver-worst-orders {least and greatest picked in either order} -body {
    set low [driver_row]
    dict set low yp 1.18
    dict set low t1 0.43e-3
    set high [driver_row]
    dict set high yn 0.395
    dict set high idd 1.45e-3
    set results {}
    foreach pair [list [list $low $high] [list $high $low]] {
        set figures [speed::driver_figures [dict create 0 [lindex $pair 0] 1 [lindex $pair 1]] \
            $::two_stage]
        lappend results [lmap key {swing_min swing_max voh copy_high idd} {
            format %.2f [dict get $figures $key]}]
    }
    set results
} -result {{685.00 800.00 20.00 7.50 1.45} {685.00 800.00 20.00 7.50 1.45}}

test driver-stage-count {levels of another stage count fail} -body {
    fails {speed::driver_figures [dict create 0 [driver_row]] \
        [speed::driver_candidate p10-t4-r6.5]}
} -result fails

# just past each limit
proc misses_with {key value} {
    set figures [dict create swing_min 700 swing_max 700 voh 5 copy_low 0 copy_high 0 \
        share 99 off 0 idd 1.4 headroom 400 refd 280]
    dict set figures $key $value
    speed::driver_misses $figures
}

test driver-limits-inside {every figure on its limit passes} -body {
    lmap {key value} {swing_min 650 swing_max 800 voh 20 copy_low -10 copy_high 10 share 95
            idd 1.5 headroom 190} {llength [misses_with $key $value]}
} -result {0 0 0 0 0 0 0 0}

test driver-limits-past {every figure just past its limit misses} -body {
    lmap {key value} {swing_min 649.9 swing_max 800.1 voh 20.1 copy_low -10.1 copy_high 10.1
            share 94.9 idd 1.501 headroom 189.9} {llength [misses_with $key $value]}
} -result {1 1 1 1 1 1 1 1}

test driver-limits-missing {a figure with no value misses} -body {
    misses_with share ""
} -result {{no share}}

test parse-driver {rows of every temperature and condition} -body {
    set text ""
    foreach temp {-40 27} {
        foreach condition {0 1 2 3} {
            append text "speed driver $temp $condition 1 1.2 1.19 0.5 0.6 0.6 0.28 -1e-4 1.3e-3\
                1.3e-3 1.29e-3 1e-5\n"
        }
    }
    set rows [speed::parse_driver $text {-40 27}]
    list [dict keys $rows] [dict get $rows 27 3 m1p]
} -result {{-40 27} 0.00129}

test parse-driver-bad {a garbled, short, repeated or missing row fails} -body {
    set good "speed driver 27 0 1 1.2 1.19 0.5 0.6 0.6 0.28 -1e-4 1.3e-3 1.3e-3 1.29e-3 1e-5\n"
    set full ""
    foreach condition {0 1 2 3} {
        append full [string map [list " 27 0 " " 27 $condition "] $good]
    }
    list [fails {speed::parse_driver [string map {1.19 1.1x9} $full] 27}] \
        [fails {speed::parse_driver [string map {" 1e-5" ""} $full] 27}] \
        [fails {speed::parse_driver $full$good 27}] \
        [fails {speed::parse_driver $good 27}] \
        [fails {speed::parse_driver "$full\nError: singular matrix\n" 27}]
} -result {fails fails fails fails fails}

test parse-copy {copy rows, and a missing or garbled one fails} -body {
    set count [llength $speed::copy_drains]
    set row "speed copy 27 0.6 [lrepeat $count 1.5]"
    list [lindex [dict get [speed::parse_copy $row 27] 27] 0] \
        [fails {speed::parse_copy $row {27 125}}] \
        [fails {speed::parse_copy [string range $row 0 end-4] 27}]
} -result {0.6 fails fails}

# ----------------------------------------------------------------------
# Free run and calibration
# ----------------------------------------------------------------------

# A sine on QP against its complement over 4 ns, each output with its
# own amplitude
proc sine_run {frequency amplitude {other ""}} {
    if {$other eq ""} {
        set other $amplitude
    }
    set times {}
    set qp {}
    set qn {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 1e-12}]
        set phase [expr {sin(2 * 3.141592653589793 * $frequency * $time + 0.1)}]
        lappend times $time
        lappend qp [expr {0.9 + $amplitude * $phase}]
        lappend qn [expr {0.9 - $other * $phase}]
    }
    list $times $qp $qn
}

test free-frequency {the frequency of a steady sine by hand} -body {
    set result [speed::free_result {*}[sine_run 5e9 0.1]]
    list [format %.4f [dict get $result sof]] [format %.1f [dict get $result swing]]
} -result {5.0000 200.0}

test free-floor {a swing just under the least has none, just over has one} -body {
    list [dict get [speed::free_result {*}[sine_run 5e9 0.0249]] sof] \
        [format %.3f [dict get [speed::free_result {*}[sine_run 5e9 0.0251]] sof]]
} -result {none 5.000}

test free-least-output {the smaller output's swing decides, in either order} -body {
    list [dict get [speed::free_result {*}[sine_run 5e9 0.1 0.02]] sof] \
        [dict get [speed::free_result {*}[sine_run 5e9 0.02 0.1]] sof] \
        [format %.1f [dict get [speed::free_result {*}[sine_run 5e9 0.1 0.03]] swing]]
} -result {none none 60.0}

test free-empty {a run with no points in its second half fails} -body {
    fails {speed::free_result {0 1e-9} {0.9 0.9} {0.9 0.9}}
} -result fails

test calibration-inside {edges 9.9 % off pass on either side} -body {
    set table [speed::calibration_check [dict create slow [expr {1.19e9 * 0.901}] \
        typical [expr {2.83e9 * 1.099}]]]
    list [dict get $table slow within] [dict get $table typical within]
} -result {1 1}

test calibration-past {edges 10.1 % off fail on either side} -body {
    set table [speed::calibration_check [dict create slow [expr {1.19e9 * 0.899}] \
        typical [expr {2.83e9 * 1.101}]]]
    list [dict get $table slow within] [dict get $table typical within]
} -result {0 0}

test calibration-missing {a missing corner fails} -body {
    fails {speed::calibration_check [dict create slow 1.1e9]}
} -result fails

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

test options-bad {unknown modes, options and values exit 1} -body {
    lmap arguments {{} {nomode} {levels} {driver -j 0 p10-t4-r6.5} {divider -corner nokit x y}
            {divider -rate 0 x y} {driver -bias j0 p10-t4-r6.5} {levels -temp 1.5 ck7-d9-q8-p4-r7}
            {calibrate extra} {range ck7.52-d9-q8-p4.5-r7 p10-t4-r6.5}
            {range -grid 1,2 -start 1e9 ck7.52-d9-q8-p4.5-r7 p10-t4-r6.5}
            {range -grid -8 -start 1e9 ck7.52-d9-q8-p4.5-r7 p10-t4-r6.5}
            {divider ck7.52-d9-q8-p4.5-r7} {free -corner slow ck7,8-d9-q8-p4.5-r7}} {
        lindex [script {*}$arguments] 0
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# ----------------------------------------------------------------------
# Kit runs
# ----------------------------------------------------------------------

# The driver draws its supply through its two tails, so IDD equals their
# sum, a second reading of the tail meters; the swing equals YP - YN
test kit-driver-meters {the tail meters sum to IDD within 0.2 %} -body {
    set bias [speed::bias_candidate $speed::bias_default]
    set cells [speed::parse_cdl [speed::driver_cdl $two_stage $bias][speed::bias_cdl $bias]]
    set results [lat_study::run_all [list [list meters [speed::driver_deck $cells typical 27]]]]
    lassign [dict get $results meters] status output folder
    set rows [speed::parse_driver $output 27]
    file delete -force $folder
    set misses {}
    dict for {condition row} [dict get $rows 27] {
        set sum [expr {[dict get $row t1] + [dict get $row t2]}]
        if {abs($sum / [dict get $row idd] - 1) > 0.002} {
            lappend misses "condition $condition: tails $sum, IDD [dict get $row idd]"
        }
        if {[dict get $row yp] <= [dict get $row yn]} {
            lappend misses "condition $condition: YP not above YN with AP high"
        }
    }
    list $status $misses
} -result {0 {}}

# A tail at the reference's own drain voltage copies 10 x IREF exactly.
# With no drain shift that is VBIAS, so the error interpolated there from
# drains on either side must vanish.
test kit-copy-at-reference {the copy error at the reference's drain within 0.3 %} -body {
    set bias [speed::bias_candidate j0.025-s0-l0.5]
    set speed::copy_drains {0.55 0.62}
    set cells [speed::parse_cdl [speed::bias_cdl $bias]]
    set results [lat_study::run_all [list [list copy [speed::copy_deck $cells $bias typical 27]]]]
    lassign [dict get $results copy] status output folder
    lassign [dict get [speed::parse_copy $output 27] 27] vbias low high
    file delete -force $folder
    set share [expr {($vbias - 0.55) / (0.62 - 0.55)}]
    set error [expr {$low + ($high - $low) * $share}]
    list $status [expr {$share > 0 && $share < 1}] [expr {abs($error) < 0.3}]
} -cleanup {
    set speed::copy_drains {0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6}
} -result {0 1 1}

# The free run again with half the step over twice the time
test kit-free-second {the self-oscillation frequency within 2 % of a finer, longer run} -body {
    set devices [speed::latch_devices [lindex [speed::latch_candidates ck7.52-d9-q8-p4.5-r7] 0]]
    set cells [speed::parse_cdl [speed::divider_cdl $devices]]
    set first [dict get [speed::free_run $cells typical 27] sof]
    set speed::free_step 0.5e-12
    set speed::free_stop 16e-9
    set second [dict get [speed::free_run $cells typical 27] sof]
    list [string is double -strict $first] [expr {abs($first / $second - 1) < 0.02}]
} -cleanup {
    set speed::free_step 1e-12
    set speed::free_stop 8e-9
} -result {1 1}

# The calibration in brief: the study's deck of the present cells must
# divide 10 % under each extracted upper edge and fail 10 % over it
test kit-calibration {the present cells' edges within 10 % of the extracted} -body {
    set speed::loaded 0
    set cells [speed::calibration_cells]
    set results {}
    dict for {corner entry} $speed::calibration {
        set edge [dict get $entry edge]
        set rates [list [expr {$edge * 0.9}] [expr {$edge * 1.1}]]
        foreach result [speed::divide_rates $cells $corner [dict get $entry temp] $rates \
                $speed::calibration_drive] {
            lappend results [dict get $result divides]
        }
    }
    set speed::loaded 1
    set results
} -result {1 0 1 0}

file delete -force $lat_study::runs
cleanupTests
