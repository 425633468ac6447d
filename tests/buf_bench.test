# ----------------------------------------------------------------------
# buf_bench.test
# Clock driver bench run on a behavioural stub
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]

set deck      [file join $root bench decks cml_buf_x1.sp]
set stub      [file join $cases buf_x1_stub.sp]
set kit_stub  [file join $cases buf_kit_stub.sp]
set bias_stub [file join $cases bias_stub.sp]

set names {swing_mv voh_drop_mv idd_ma delay_rise_ps delay_fall_ps
    swing8_floor_mv high8_floor_drop_mv low8_floor_mv cross8_floor_drop_mv
    swing8_top_mv high8_top_drop_mv low8_top_mv cross8_top_drop_mv}

# Stub parameters of the first spec case, each case changes some
set base {
    stub_order 1 stub_side 1
    stub_t1 -3 stub_c1 4 stub_s1 0.6 stub_t2 1 stub_c2 0 stub_s2 -0.4
    stub_tdp 20e-12 stub_tdn 22e-12 stub_vos 0.02 stub_drift 0 stub_wobble 0
    stub_load 1100 stub_drop 0.4 stub_offset 0.1 stub_idd 0
}

# Wrapper deck run in batch in a scratch folder
# The bench keeps {vdd}, so the wrapper gives it as a parameter.  The
# deck's own title line is dropped, because only the wrapper's first line
# is the title.
proc run_bench {params {cell ""}} {
    if {$cell eq ""} {
        set cell $::stub
    }
    set folder [scratch]
    set text [read_text $::deck]
    set body [string range $text [expr {[string first \n $text] + 1}] end]

    set wrapper [file join $folder wrapper.sp]
    set handle [open $wrapper w]
    puts $handle "* buf_bench wrapper"
    puts $handle ".param vdd = 1.2"
    dict for {name value} [dict merge $::base $params] {
        puts $handle ".param $name = $value"
    }
    puts $handle ".include $::bias_stub"
    puts $handle ".include $::kit_stub"
    if {$cell ne "none"} {
        puts $handle ".include $cell"
    }
    puts -nonewline $handle $body
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b $wrapper 2>@1} output
    cd $here
    file delete -force $folder
    return $output
}

# One run of each variant, kept for the tests that read it
proc bench_output {key params} {
    global outputs
    if {![info exists outputs($key)]} {
        set outputs($key) [run_bench $params]
    }
    return $outputs($key)
}

proc close_to {value expected {relative 2e-5} {absolute 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected) + $absolute}
}

# Figures against expected values, a list of mismatches
proc compare {figures expected {absolute 1e-9}} {
    set misses {}
    dict for {name values} $expected {
        set printed [dict get $figures $name]
        if {[llength $printed] != [llength $values]} {
            lappend misses "$name printed $printed"
            continue
        }
        foreach value $printed want $values {
            if {![close_to $value $want 2e-5 $absolute]} {
                lappend misses "$name $value not $want"
            }
        }
    }
    return $misses
}

# A stub copy with its text changed, in a scratch folder
proc stub_variant {pattern replacement} {
    set folder [scratch]
    set path [file join $folder stub.sp]
    set text [read_text $::stub]
    if {[regsub -all -line $pattern $text $replacement text] == 0} {
        error "buf_bench: '$pattern' not in the stub"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ----------------------------------------------------------------------
# Expected stub figures
# ----------------------------------------------------------------------

set vdd 1.2

# Bench conditions at 1 GHz, then the floor and the top at 8 GHz
set conditions {{0.5 0} {0.5 0.06} {0.9 0} {0.9 0.06}}
set floor {0.5 0.06}
set top   {0.9 0}

proc weight {p condition} {
    lassign $condition swing drop
    set w [expr {8 * (2 * $drop + $swing) - 4}]
    expr {2.08 + [dict get $p stub_order] * (2.08 - $w)}
}

# Output levels in V, YP high and low, YN high and low
proc levels {p q} {
    set side [dict get $p stub_side]
    set vdd $::vdd
    list [expr {$vdd - 1e-3 * (10 + 2 * $q + 0.5 * $side)}] \
        [expr {$vdd - 1e-3 * (700 + 30 * $q + 0.8 * $side)}] \
        [expr {$vdd - 1e-3 * (10 + 2 * $q + 0.5 * (1 - $side))}] \
        [expr {$vdd - 1e-3 * (700 + 30 * $q + 0.8 * (1 - $side))}]
}

# Tail currents in A with the input state, +1 for AP high and -1 for AN
# high, or its mean over a period
proc tails {p q state} {
    set e1 [expr {[dict get $p stub_t1] * ($q + 1) + [dict get $p stub_c1] + [dict get $p stub_s1] * $state}]
    set e2 [expr {[dict get $p stub_t2] * ($q + 1) + [dict get $p stub_c2] + [dict get $p stub_s2] * $state}]
    list [expr {0.5e-3 * (1 + $e1 / 100.0)}] [expr {0.8e-3 * (1 + $e2 / 100.0)}]
}

# Mean state over a 1 GHz period.  The input difference runs 2 dsw in
# 30 ps, so the offset moves the midpoint of each edge of YP's path by
# 15 ps vos / dsw, later on the rising edge and earlier on the falling.
proc mean_state {p swing} {
    expr {-60e-12 * [dict get $p stub_vos] / ($swing * 1e-9)}
}

# Output crossing after the input's differential zero, in s, and the level
# of YP there.  The input difference runs 2 dsw in 30 ps, and each output
# moves linearly while its delayed difference is within 0.2 V of the offset,
# so each output is a clamped ramp.  With a large swing one output may stop
# before the other starts, so the crossing is found by bisection.
proc ramp {p q swing edge time} {
    lassign [levels $p $q] highp lowp highn lown
    set vos [dict get $p stub_vos]
    set rate [expr {2.5 * 2 * $swing / 30e-12}]
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set fp [expr {0.5 + $sign * $rate * ($time - [dict get $p stub_tdp]) - 2.5 * $vos}]
    set fn [expr {0.5 + $sign * $rate * ($time - [dict get $p stub_tdn]) - 2.5 * $vos}]
    set fp [expr {min(max($fp, 0.0), 1.0)}]
    set fn [expr {min(max($fn, 0.0), 1.0)}]
    list [expr {$lowp + ($highp - $lowp) * $fp}] [expr {$highn - ($highn - $lown) * $fn}]
}

proc crossing {p q swing edge} {
    set sign [expr {$edge eq "rise" ? 1 : -1}]
    set early -200e-12
    set late 400e-12
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($early + $late) / 2}]
        lassign [ramp $p $q $swing $edge $middle] yp yn
        if {$sign * ($yp - $yn) < 0} {
            set early $middle
        } else {
            set late $middle
        }
    }
    set time [expr {($early + $late) / 2}]
    list $time [lindex [ramp $p $q $swing $edge $time] 0]
}

proc fast_expected {p condition suffix} {
    set q [weight $p $condition]
    lassign [levels $p $q] highp lowp highn lown
    set high [expr {min($highp, $highn)}]
    set low  [expr {max($lowp, $lown)}]
    set swing [lindex $condition 0]
    set cross [expr {min([lindex [crossing $p $q $swing rise] 1], [lindex [crossing $p $q $swing fall] 1])}]
    dict create \
        swing8_${suffix}_mv      [expr {1e3 * ($high - $low)}] \
        high8_${suffix}_drop_mv  [expr {1e3 * ($::vdd - $high)}] \
        low8_${suffix}_mv        [expr {1e3 * ($::vdd - $low)}] \
        cross8_${suffix}_drop_mv [expr {1e3 * ($::vdd - $cross)}]
}

proc spec_expected {params} {
    set p [dict merge $::base $params]
    set vdd $::vdd
    set least 1e6
    set greatest -1e6
    set voh -1e6
    set idd -1e6
    foreach condition $::conditions {
        set q [weight $p $condition]
        lassign [levels $p $q] highp lowp highn lown
        set least    [expr {min($least, 1e3 * (min($highp, $highn) - max($lowp, $lown)))}]
        set greatest [expr {max($greatest, 1e3 * (max($highp, $highn) - min($lowp, $lown)))}]
        set voh      [expr {max($voh, 1e3 * ($vdd - min($highp, $highn)))}]
        lassign [tails $p $q [mean_state $p [lindex $condition 0]]] i1 i2
        set idd [expr {max($idd, 1e3 * ($i1 + $i2))}]
    }

    set timed [lindex $::conditions 2]
    set q [weight $p $timed]
    set rise [lindex [crossing $p $q [lindex $timed 0] rise] 0]
    set fall [lindex [crossing $p $q [lindex $timed 0] fall] 0]

    set expected [dict create \
        swing_mv             [list $least $greatest] \
        voh_drop_mv          $voh \
        idd_ma               $idd \
        delay_rise_ps        [expr {1e12 * $rise}] \
        delay_fall_ps        [expr {1e12 * $fall}]]
    set expected [dict merge $expected [fast_expected $p $::floor floor]]
    dict merge $expected [fast_expected $p $::top top]
}

# Where each pick falls in one case: conditions of the least swing and of
# the greatest supply current
proc picks {params} {
    set p [dict merge $::base $params]
    set weights {}
    set idd {}
    foreach condition $::conditions {
        set q [weight $p $condition]
        lappend weights $q
        lassign [tails $p $q [mean_state $p [lindex $condition 0]]] i1 i2
        lappend idd [expr {$i1 + $i2}]
    }
    list [lsearch $weights [tcl::mathfunc::max {*}$weights]] \
        [lsearch $idd [tcl::mathfunc::max {*}$idd]]
}

# ----------------------------------------------------------------------
# Spec cases
# ----------------------------------------------------------------------

# Worst at condition 0 on YP, the falling crossing lowest, the supply
# current greatest at condition 3
set early {}

# Worst at condition 3 on YN, the rising crossing lowest, the supply
# current greatest at condition 3
set late {stub_order -1 stub_side 0 stub_t1 -1 stub_c1 0.5 stub_s1 -0.3
    stub_t2 2.5 stub_c2 -1.5 stub_s2 0.4 stub_tdp 22e-12 stub_tdn 20e-12 stub_vos -0.02}

# Supply current greatest at condition 0, where the weight is greatest,
# led by the first tail
set first_led {stub_t1 2 stub_c1 1 stub_s1 0.6 stub_t2 -1 stub_c2 0.5 stub_s2 0.2}

# Supply current greatest at condition 0, where the weight is least, led
# by the second tail falling with the weight
set second_led {stub_order -1 stub_t1 0.5 stub_c1 -6 stub_s1 -0.2 stub_t2 -4 stub_c2 1 stub_s2 0.4}

test spec-early {worst values at condition 0 and YP} -body {
    set figures [figures::parse [bench_output early $early] $names]
    compare $figures [spec_expected $early]
} -result {}

test spec-late {worst values at condition 3 and YN} -body {
    set figures [figures::parse [bench_output late $late] $names]
    compare $figures [spec_expected $late]
} -result {}

test spec-first-led {supply current greatest at condition 0, led by the first tail} -body {
    set figures [figures::parse [bench_output first_led $first_led] $names]
    compare $figures [spec_expected $first_led]
} -result {}

test spec-second-led {supply current greatest at condition 0, led by the second tail} -body {
    set figures [figures::parse [bench_output second_led $second_led] $names]
    compare $figures [spec_expected $second_led]
} -result {}

# Condition of the greatest weight and of the greatest supply current, for
# early, late, first_led and second_led
test spec-orders {the cases put each worst value at both ends} -body {
    lmap params [list $early $late $first_led $second_led] {
        picks $params
    }
} -result {{0 3} {3 3} {0 0} {3 0}}

test spec-skew {the skew puts the lowest crossing on either edge} -body {
    set result {}
    foreach params [list $early $late] {
        set p [dict merge $base $params]
        set q [weight $p $floor]
        lappend result [expr {[lindex [crossing $p $q [lindex $floor 0] rise] 1] < [lindex [crossing $p $q [lindex $floor 0] fall] 1]}]
    }
    set result
} -result {0 1}

# ----------------------------------------------------------------------
# Periodic steady state
# ----------------------------------------------------------------------

# A drift moves every 1 GHz level by its slope times 1 ns from one period
# to the next, and the 8 GHz peaks by its slope times 375 ps over their
# four periods
test periodic-past {2.1 mV a period either way prints no figures} -body {
    lmap sign {1 -1} {
        set output [run_bench [list stub_drift [expr {$sign * 2.1e-3 / 1e-9}]]]
        list [regexp -line {^Error: cml_buf_x1 bench, condition 0 not periodic, levels moved 2.1 mV in the last period$} $output] \
            [catch {figures::parse $output $names} message] $message
    }
} -result {{1 1 {figures: missing figure swing_mv}} {1 1 {figures: missing figure swing_mv}}}

# At 1.9 mV a period the runs are periodic.  The lowest high is YP's in
# the first half of the last period (3 to 3.5 ns) or YN's in its second
# half (3.5 to 4 ns), at the end of the half for a rising drift and at
# the end of the output's edge for a falling one.  The edges end once the
# delayed input difference is 0.2 V past the offset.
test periodic-within {1.9 mV a period either way prints the lowest high of the last period} -body {
    set condition [lindex $conditions 0]
    set swing [lindex $condition 0]
    set q [weight $base $condition]
    lassign [levels $base $q] highp lowp highn lown
    set vos [dict get $base stub_vos]
    set edge_p [expr {3e-9 + [dict get $base stub_tdp] + 30e-12 * ($swing + $vos + 0.2) / (2 * $swing)}]
    set edge_n [expr {3.5e-9 + [dict get $base stub_tdn] + 30e-12 * ($swing - $vos + 0.2) / (2 * $swing)}]
    lmap sign {1 -1} {
        set drift [expr {$sign * 1.9e-3 / 1e-9}]
        if {$sign > 0} {
            set lowest [expr {min($highp + $drift * 3.5e-9, $highn + $drift * 4e-9)}]
        } else {
            set lowest [expr {min($highp + $drift * $edge_p, $highn + $drift * $edge_n)}]
        }
        set figures [figures::parse [run_bench [list stub_drift $drift]] $names]
        expr {abs([dict get $figures voh_drop_mv] - 1e3 * ($vdd - $lowest)) < 0.01}
    }
} -result {1 1}

test periodic-halves {the rising drift finds the lowest high in the first half, the falling in the second} -body {
    set condition [lindex $conditions 0]
    set swing [lindex $condition 0]
    set q [weight $base $condition]
    lassign [levels $base $q] highp lowp highn lown
    set vos [dict get $base stub_vos]
    set edge_p [expr {3e-9 + [dict get $base stub_tdp] + 30e-12 * ($swing + $vos + 0.2) / (2 * $swing)}]
    set edge_n [expr {3.5e-9 + [dict get $base stub_tdn] + 30e-12 * ($swing - $vos + 0.2) / (2 * $swing)}]
    set drift 1.9e6
    set rising [expr {$highp + $drift * 3.5e-9 < $highn + $drift * 4e-9}]
    set drift -1.9e6
    set falling [expr {$highp + $drift * $edge_p < $highn + $drift * $edge_n}]
    list $rising $falling
} -result {1 0}

test settle-fast-past {2.1 mV of drift over the 8 GHz peaks fails the 8 GHz runs} -body {
    set output [run_bench [list stub_drift [expr {2.1e-3 / 375e-12}]]]
    list [regexp -line {^Error: cml_buf_x1 bench, run 4 at 8 GHz did not settle$} $output] \
        [regexp -line {^Error: cml_buf_x1 bench, run 5 at 8 GHz did not settle$} $output] \
        [catch {figures::parse $output $names} message] $message
} -result {1 1 1 {figures: missing figure swing_mv}}

test settle-fast-within {1.9 mV of drift over the 8 GHz peaks passes the 8 GHz runs} -body {
    set output [run_bench [list stub_drift [expr {1.9e-3 / 375e-12}]]]
    list [regexp -line {at 8 GHz did not settle$} $output] \
        [regexp -line {^Error: cml_buf_x1 bench, condition 0 not periodic} $output]
} -result {0 1}

# Slow drift within both limits, so the lowest peak is in the first of the
# four periods when rising and in the last when falling.  The side output
# YP is high at the floor from 41.6 ps to 90.9 ps after each period starts.
test fast-periods {the lowest 8 GHz high comes from the first or the last period} -body {
    set result {}
    foreach drift {1.7e6 -1.7e6} peak {2590.9e-12 2916.6e-12} {
        set figures [figures::parse [run_bench [list stub_drift $drift]] $names]
        set q [weight $base $floor]
        set high [expr {[lindex [levels $base $q] 0] + $drift * $peak}]
        lappend result [expr {abs([dict get $figures high8_floor_drop_mv] - 1e3 * ($vdd - $high)) < 0.01}]
    }
    set result
} -result {1 1}

# A 2 ns sine of 5 mV moves the levels by up to 10 mV from one period to
# the next however long the run, so no condition becomes periodic
test never-periodic {outputs with a 2 ns sine print no figures} -body {
    set output [run_bench {stub_wobble 5e-3}]
    list [llength [regexp -all -line -inline {^Error: cml_buf_x1 bench, condition \d not periodic} $output]] \
        [regexp -line {^Error: cml_buf_x1 bench, \d+ failed measurements, no figures printed$} $output] \
        [catch {figures::parse $output $names} message] $message
} -result {4 1 1 {figures: missing figure swing_mv}}

# ----------------------------------------------------------------------
# Missing and garbled cells
# ----------------------------------------------------------------------

test no-cell {a deck without the cell prints no figures} -body {
    figures::parse [run_bench {} none] $names
} -returnCodes error -result {figures: missing figure swing_mv}

test garbled-cell {a cell that does not parse prints no figures} -setup {
    set variant [stub_variant {^BYP .*$} {BYP     YP     0 V = v(lowp) + * (}]
} -body {
    figures::parse [run_bench {} $variant] $names
} -cleanup {
    file delete -force [file dirname $variant]
} -returnCodes error -result {figures: missing figure swing_mv}

test no-inner-nets {a cell without S1P and S1N prints no figures} -setup {
    set variant [stub_variant {^BS1[NP] .*\n\+.*$} {}]
} -body {
    set output [run_bench {} $variant]
    list [regexp -line {^Error: cml_buf_x1 bench, no nets xdut.s1p and xdut.s1n in condition 0$} $output] \
        [catch {figures::parse $output $names} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 {figures: missing figure swing_mv}}

test inverted-stage {a cell whose first stage is inverted prints no figures} -setup {
    set variant [stub_variant {^BS1([NP]) +S1([NP]) } {BS1\1    S1\2X }]
    set handle [open $variant]
    set text [string map {S1NX S1P S1PX S1N} [read $handle]]
    close $handle
    set handle [open $variant w]
    puts -nonewline $handle $text
    close $handle
} -body {
    set output [run_bench {} $variant]
    list [regexp -line {^BS1N +S1P } $text] \
        [regexp -line {^Error: cml_buf_x1 bench, condition 0 with ap high is inverted at DC$} $output] \
        [regexp -line {^Error: cml_buf_x1 bench, condition 0 with an high is inverted at DC$} $output] \
        [catch {figures::parse $output $names} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 1 1 {figures: missing figure swing_mv}}

test no-crossing {outputs that never cross print no delay and no figures} -setup {
    set variant [stub_variant {^(BYN +YN +0 V = v\(highn\)).*$} {\1}]
} -body {
    set output [run_bench {} $variant]
    list [regexp -line {^Error: cml_buf_x1 bench, no delay in run 2$} $output] \
        [regexp -line {^Error: cml_buf_x1 bench, no crossing after period 20 of run 4$} $output] \
        [catch {figures::parse $output $names} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 1 {figures: missing figure swing_mv}}

# The square root of -1 at 3.2 ns stops every transient in the second
# half of its last 1 GHz period
test stopped-transient {a transient that stops early prints no figures} -setup {
    set variant [stub_variant {^(Bmove .*)$} {\1 + (time > 3.2e-9 ? sqrt(-1) : 0)}]
} -body {
    set output [run_bench {} $variant]
    list [regexp -line {^Error: cml_buf_x1 bench, half 1 of condition 0 has 0 points$} $output] \
        [catch {figures::parse $output $names} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 {figures: missing figure swing_mv}}

test inverted {a cell whose YP follows AN prints no figures} -setup {
    set variant [stub_variant {^\.subckt cml_buf_x1 AP AN YP YN } {.subckt cml_buf_x1 AP AN YN YP }]
} -body {
    set output [run_bench {} $variant]
    list [regexp -line {^Error: cml_buf_x1 bench, condition 0 with ap high is inverted at DC$} $output] \
        [regexp -line {^Error: cml_buf_x1 bench, half 0 of condition 0 is inverted$} $output] \
        [regexp -line {^Error: cml_buf_x1 bench, half 1 of condition 0 is inverted$} $output] \
        [catch {figures::parse $output $names} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 1 1 {figures: missing figure swing_mv}}

cleanupTests
