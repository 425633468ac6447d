# ----------------------------------------------------------------------
# lat_study.test
# Latch study: figures, divider check, parser and kit runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root bench lat_study.tcl]
source $study
source [file join $root tests common.tcl]

# Exit code and output of the script in its own process
proc script {args} {
    run_script $::study {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------
# Synthetic conditions
# ----------------------------------------------------------------------

# One condition: transparent QP 1.180 / QN 0.800, hold 1.199 / 0.790,
# hold against opposing data 1.170 / 0.795, so swing 370 to 409 mV, VOH
# drop 20 mV, hold drop 30 mV, IDD 1.00 mA, off share 1.041 %, data
# share 98 %, loop gain 1.5
proc base_condition {} {
    dict create \
        state [dict create \
            0 {vdd 1.2 qp 1.180 qn 0.800 idd 1.00e-3 ickp 0.99e-3 ickn 1e-5 idp 0.9702e-3 idn 0.0198e-3} \
            1 {vdd 1.2 qp 1.199 qn 0.790 idd 0.95e-3 ickp 1e-5 ickn 0.94e-3 idp 1e-5 idn 0} \
            2 {vdd 1.2 qp 1.170 qn 0.795 idd 0.96e-3 ickp 1e-5 ickn 0.95e-3 idp 0 idn 1e-5}] \
        terms {vbal 1.0 gm 3e-3 gdsq 1e-4 gdsd 1e-5 gdsp 1.89e-3 grppd 0} \
        loop 1.5
}

proc base_conditions {} {
    set conditions [dict create]
    foreach condition [lat_study::conditions] {
        dict set conditions [lindex $condition 0] [base_condition]
    }
    return $conditions
}

# Set a value of a state of one condition
proc set_state {name index state key value} {
    upvar 1 $name conditions
    dict set conditions $index state $state $key $value
}

proc figures_of {conditions {width 3.5}} {
    lat_study::level_figures $conditions $width
}

proc pick {figures name} {
    list [format %.3f [dict get $figures $name]] [dict get $figures at $name]
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

test figures-base {every figure of the base condition, the first kept on a tie} -body {
    set figures [figures_of [base_conditions]]
    set result {}
    foreach name {swing_min swing_max voh hold idd gain share off} {
        lappend result $name {*}[pick $figures $name]
    }
    lappend result lost_count [dict get $figures lost_count] \
        lost [dict exists $figures lost]
} -result {swing_min 370.000 0 swing_max 409.000 0 voh 20.000 0 hold 30.000 0 idd 1.000 0 gain 1.500 0 share 98.000 0 off 1.042 0 lost_count 0 lost 0}

# The worse value at condition 0 and a milder one at 15, then the other way
foreach {name state key worse milder expected} {
    swing_min 2 qp  1.160 1.165 {360.000 360.000}
    swing_max 1 qn  0.700 0.750 {499.000 499.000}
    voh       0 qp  1.140 1.150 {60.000 60.000}
    hold      2 qp  1.130 1.140 {70.000 70.000}
    idd       0 idd 1.4e-3 1.3e-3 {1.400 1.400}
} {
    test figures-$name-first "the worst $name at condition 0" -body {
        set conditions [base_conditions]
        set_state conditions 0 $state $key $worse
        set_state conditions 15 $state $key $milder
        pick [figures_of $conditions] $name
    } -result [list [lindex $expected 0] 0]

    test figures-$name-last "the worst $name at condition 15" -body {
        set conditions [base_conditions]
        set_state conditions 0 $state $key $milder
        set_state conditions 15 $state $key $worse
        pick [figures_of $conditions] $name
    } -result [list [lindex $expected 1] 15]
}

test figures-gain-both-orders {least loop gain in either order} -body {
    set conditions [base_conditions]
    dict set conditions 0 loop 1.1
    dict set conditions 15 loop 1.2
    set first [pick [figures_of $conditions] gain]
    dict set conditions 0 loop 1.2
    dict set conditions 15 loop 1.1
    list $first [pick [figures_of $conditions] gain]
} -result {{1.100 0} {1.100 15}}

test figures-off-both-orders {greatest off share in either order} -body {
    set conditions [base_conditions]
    set_state conditions 0 2 ickp 5e-5
    set_state conditions 15 2 ickp 3e-5
    set first [pick [figures_of $conditions] off]
    set conditions [base_conditions]
    set_state conditions 0 2 ickp 3e-5
    set_state conditions 15 2 ickp 5e-5
    list $first [pick [figures_of $conditions] off]
} -result {{5.000 0} {5.000 15}}

test figures-share-both-orders {least data share in either order, 250 mV data only} -body {
    # conditions 0 and 14 have 250 mV data, 1 and 15 have 500 mV
    set conditions [base_conditions]
    set_state conditions 0 0 idn 0.0594e-3
    set_state conditions 14 0 idn 0.0396e-3
    set_state conditions 15 0 idn 0.9702e-3
    set first [pick [figures_of $conditions] share]
    set conditions [base_conditions]
    set_state conditions 0 0 idn 0.0396e-3
    set_state conditions 14 0 idn 0.0594e-3
    set_state conditions 1 0 idn 0.9702e-3
    list $first [pick [figures_of $conditions] share]
} -result {{94.231 0} {94.231 14}}

test figures-swing-within {a high of one condition never meets a low of another} -body {
    # condition 3 has a low high, condition 4 a high low, which together
    # would give 250 mV
    set conditions [base_conditions]
    set_state conditions 3 0 qp 1.100
    set_state conditions 3 0 qn 0.700
    set_state conditions 4 1 qn 0.850
    set_state conditions 4 1 qp 1.199
    pick [figures_of $conditions] swing_min
} -result {305.000 3}

test figures-lost {a flipped hold is lost and leaves the levels out} -body {
    set conditions [base_conditions]
    set_state conditions 5 2 qp 0.795
    set_state conditions 5 2 qn 1.170
    set_state conditions 9 1 qp 0.790
    set_state conditions 9 1 qn 1.199
    set figures [figures_of $conditions]
    list [dict get $figures lost] [dict get $figures lost_count] \
        [format %.1f [dict get $figures hold]] [lat_study::judge $figures typical]
} -result {{5 2} 2 30.0 {{state lost in 2 conditions (first 5, state 2)}}}

test figures-equal-outputs {equal outputs count as lost} -body {
    set conditions [base_conditions]
    set_state conditions 7 1 qp 0.9
    set_state conditions 7 1 qn 0.9
    dict get [figures_of $conditions] lost
} -result {7 1}

test figures-all-lost {no level figure when every condition is lost} -body {
    set conditions [base_conditions]
    foreach index [dict keys $conditions] {
        set_state conditions $index 2 qp 0.7
    }
    set figures [figures_of $conditions]
    list [dict get $figures swing_min] [dict get $figures lost_count] \
        [lat_study::judge $figures slow]
} -result {{} 16 {{state lost in 16 conditions (first 0, state 2)} {no swing_min} {no swing_max} {no voh} {no hold}}}

test figures-density {density from the nominal condition, mA/um} -body {
    set conditions [base_conditions]
    set nominal [lindex [lat_study::conditions] end 0]
    set_state conditions $nominal 0 ickp 1.05e-3
    # the nominal condition never sets a worst figure
    set_state conditions $nominal 2 qp 1.0
    set figures [figures_of $conditions 3.5]
    list [format %.4f [dict get $figures density]] [format %.1f [dict get $figures hold]]
} -result {0.3000 30.0}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

proc judged {corner args} {
    set figures [dict create swing_min 300 swing_max 450 voh 30 hold 30 idd 1.2 \
        gain 1.5 share 97 off 1 density 0.3 lost_count 0 at {}]
    foreach {name value} $args {
        dict set figures $name $value
    }
    lat_study::judge $figures $corner
}

test judge-inside {figures inside every limit} -body {
    judged slow
} -result {}

test judge-limits {each figure at its limit passes} -body {
    judged slow swing_min 250 swing_max 500 voh 60 hold 60 idd 1.5 gain 1.001 share 95
} -result {}

test judge-swing-low {249.9 mV misses} -body {
    judged typical swing_min 249.9
} -result {{swing under 250 mV}}

test judge-swing-high {500.1 mV misses} -body {
    judged typical swing_max 500.1
} -result {{swing over 500 mV}}

test judge-voh {60.1 mV of VOH drop misses} -body {
    judged typical voh 60.1
} -result {{VOH drop over 60 mV}}

test judge-hold {60.1 mV of hold drop misses} -body {
    judged typical hold 60.1
} -result {{hold drop over 60 mV}}

test judge-idd {1.501 mA misses} -body {
    judged typical idd 1.501
} -result {{IDD over 1.5 mA}}

test judge-gain {a loop gain of exactly 1 misses} -body {
    judged typical gain 1.0
} -result {{loop gain not above 1.0}}

test judge-share-slow {94.9 % misses at the slow corner} -body {
    judged slow share 94.9
} -result {{data share under 95 %}}

test judge-share-typical {the share is not judged at typical} -body {
    judged typical share 80
} -result {}

test judge-missing {a figure with no value misses} -body {
    judged typical gain ""
} -result {{no gain}}

# Worst over corners in either order
proc summary_of {typical slow} {
    set base [dict create swing_min 300 swing_max 450 voh 30 hold 30 idd 1.2 \
        gain 1.5 share 97 off 1 density 0.3 lost_count 0 at {}]
    set table [dict create]
    dict set table candidate typical 27 [dict merge $base $typical]
    dict set table candidate slow 27 [dict merge $base $slow]
    set worst [lat_study::summary $table candidate]
    lmap name {swing_min swing_max voh hold idd gain share misses} {dict get $worst $name}
} 

test summary-typical-worse {every worst figure at typical} -body {
    summary_of {swing_min 260 swing_max 490 voh 50 hold 40 idd 1.4 gain 1.2 share 90} \
        {swing_min 270 swing_max 480 voh 40 hold 35 idd 1.3 gain 1.3 share 96}
} -result {260 490 50 40 1.4 1.2 96 0}

test summary-slow-worse {every worst figure at slow} -body {
    summary_of {swing_min 270 swing_max 480 voh 40 hold 35 idd 1.3 gain 1.3 share 96} \
        {swing_min 260 swing_max 490 voh 50 hold 40 idd 1.4 gain 1.2 share 94}
} -result {260 490 50 40 1.4 1.2 94 1}

# ----------------------------------------------------------------------
# Levels output
# ----------------------------------------------------------------------

# Output of a levels deck for the temperatures, every row from the base
# condition, with an edit applied to the text
proc levels_text {temps {edit {}}} {
    set lines {}
    lappend lines "Note: No compatibility mode selected!"
    foreach temp $temps {
        foreach condition [lat_study::conditions] {
            set index [lindex $condition 0]
            lappend lines "lat_study points $temp $index 41"
            dict for {state row} [dict get [base_condition] state] {
                lappend lines "lat_study dc $temp $index $state [join [dict values $row]]"
            }
            lappend lines "lat_study terms $temp $index 1.0 3E-03 1e-4 1e-5 1.89e-3 0"
            lappend lines "lat_study loop $temp $index 1.5"
        }
    }
    set text [join $lines \n]
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    return $text
}

proc replace_line {pattern replacement text} {
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "replace_line: $count matches of $pattern"
    }
    return $text
}

test parse-good {every row of two temperatures} -body {
    set rows [lat_study::parse_levels [levels_text {-40 125}] {-40 125}]
    list [dict keys $rows] [llength [dict keys [dict get $rows -40]]] \
        [dict get $rows 125 16 state 2 qp] [dict get $rows -40 3 loop] \
        [dict get $rows -40 3 terms gm]
} -result {{-40 125} 17 1.17 1.5 0.003}

test parse-missing-state {a missing state fails} -body {
    lat_study::parse_levels [levels_text 27 {replace_line {^lat_study dc 27 4 1 .*$} ""}] 27
} -returnCodes error -result {lat_study: no state 1 at 27 C, condition 4}

test parse-missing-loop {a missing loop gain fails} -body {
    lat_study::parse_levels [levels_text 27 {replace_line {^lat_study loop 27 16 .*$} ""}] 27
} -returnCodes error -result {lat_study: no loop loop at 27 C, condition 16}

test parse-missing-temp {a missing temperature fails} -body {
    lat_study::parse_levels [levels_text 27] {27 125}
} -returnCodes error -result {lat_study: no state 0 at 125 C, condition 0}

test parse-garbled {a garbled number fails} -body {
    lat_study::parse_levels [levels_text 27 \
        {replace_line {^(lat_study dc 27 2 0 1.2) 1.180 } {\1 1.1.80 }}] 27
} -returnCodes error -match glob -result {lat_study: line * garbled: 'lat_study dc 27 2 0 1.2 1.1.80 *'}

test parse-short {a row one field short fails} -body {
    lat_study::parse_levels [levels_text 27 {replace_line {^(lat_study loop 27 3) 1.5$} {\1}}] 27
} -returnCodes error -result {lat_study: line 25 garbled: 'lat_study loop 27 3'}

test parse-split {a row broken by a note fails} -body {
    lat_study::parse_levels [levels_text 27 \
        {replace_line {^(lat_study dc 27 0 2 1.2 1.170) } "\\1Note: Starting dynamic gmin stepping\n"}] 27
} -returnCodes error -match glob -result {lat_study: line * garbled: *}

test parse-points {a sweep of 40 points fails} -body {
    lat_study::parse_levels [levels_text 27 {replace_line {^lat_study points 27 5 41$} \
        {lat_study points 27 5 40}}] 27
} -returnCodes error -result {lat_study: 40 sweep points at 27 C, condition 5, expected 41}

test parse-repeat {a repeated state fails} -body {
    set text [levels_text 27]
    append text "\nlat_study dc 27 0 0 1.2 1.18 0.8 1e-3 1e-3 0 1e-3 0"
    lat_study::parse_levels $text 27
} -returnCodes error -match glob -result {lat_study: line * repeats state 0 at 27 C, condition 0}

test parse-error {an ngspice error fails the output} -body {
    set text [levels_text 27]
    append text "\nError: no such vector v(qb)"
    lat_study::parse_levels $text 27
} -returnCodes error -result {lat_study: ngspice reports 'Error: no such vector v(qb)'}

test parse-singular {a singular matrix fails the output} -body {
    set text [levels_text 27]
    append text "\nWarning: singular matrix:  check node iref"
    lat_study::parse_levels $text 27
} -returnCodes error -result {lat_study: ngspice reports 'Warning: singular matrix:  check node iref'}

# ----------------------------------------------------------------------
# Divider waveforms
# ----------------------------------------------------------------------

# QP and QN of a sine at the output frequency, swing in V, from 0 to the
# stop time, flat from quiet on
proc output_wave {frequency swing stop {quiet ""}} {
    set times {}
    set qp {}
    set qn {}
    set step 1e-12
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {sin(2 * acos(-1) * $frequency * $time + 0.3)}]
        if {$quiet ne "" && $time >= $quiet} {
            set phase 0
        }
        lappend times $time
        lappend qp [expr {0.9 + $swing / 2 * $phase}]
        lappend qn [expr {0.9 - $swing / 2 * $phase}]
    }
    list $times $qp $qn
}

proc divided {frequency swing {stop 7e-9} {quiet ""}} {
    lassign [output_wave $frequency $swing $stop $quiet] times qp qn
    set result [lat_study::divides $times $qp $qn 8e9]
    list [dict get $result divides] [format %.1f [dict get $result swing_min]] \
        [format %.4f [expr {[dict get $result frequency] / 1e9}]] [dict get $result reason]
}

test divides-half {a 4 GHz output of an 8 GHz input divides} -body {
    divided 4e9 0.3
} -result {1 300.0 4.0000 {}}

test divides-floor-pass {251 mV divides} -body {
    lindex [divided 4e9 0.251] 0
} -result 1

test divides-floor-miss {249 mV misses the floor} -body {
    divided 4e9 0.249
} -result {0 249.0 4.0000 {swing 249.0 mV under 250 mV}}

test divides-fast {an output 4 % fast misses every period} -body {
    lindex [divided 4.16e9 0.3] 3
} -result {a period 3.8 % off twice the input period; phase drifts 61.5 % of a period}

test divides-drift {an output 1 % fast keeps each period but drifts} -body {
    lindex [divided 4.04e9 0.3] 3
} -result {phase drifts 15.8 % of a period}

test divides-quarter {a 2 GHz output fails} -body {
    lindex [divided 2e9 0.3] 0
} -result 0

test divides-flat {a flat output fails} -body {
    divided 4e9 0
} -result {0 0.0 0.0000 {0 rising crossings, fewer than 17}}

test divides-stops {an output that stops 1 ns before the end fails} -body {
    lindex [divided 4e9 0.3 7e-9 6e-9] 3
} -result {no crossing in the last output period; swing 0.0 mV under 250 mV}

test divides-short {a run shorter than 17 output periods fails} -body {
    divided 4e9 0.3 4.2e-9
} -returnCodes error -match glob -result {lat_study: run of * s is shorter than 17 output periods}

test divides-columns {output columns of unequal length fail} -body {
    lat_study::divides {0 1e-12 2e-12} {1 1} {1 1 1} 8e9
} -returnCodes error -result {lat_study: output columns of unequal length}

# A two-level output that rises at each of the given times and falls half
# an output period later, sampled every 0.5 ps to the end
proc crossing_wave {crossings end} {
    set half 125e-12
    set times {}
    set qp {}
    set qn {}
    set count [expr {int(round($end / 0.5e-12))}]
    set next 0
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 0.5e-12}]
        while {$next < [llength $crossings] - 1 && $time >= [lindex $crossings $next+1]} {
            incr next
        }
        set start [lindex $crossings $next]
        set level [expr {($time >= $start && $time < $start + $half) ? 1 : -1}]
        lappend times $time
        lappend qp [expr {0.9 + 0.15 * $level}]
        lappend qn [expr {0.9 - 0.15 * $level}]
    }
    list $times $qp $qn
}

# Every other crossing late by shift, so each period is off by shift and
# the phase spreads by shift.  Crossings lie between samples, so that the
# interpolation puts them exactly.
proc jittered {shift} {
    set crossings {}
    for {set k 0} {$k < 26} {incr k} {
        lappend crossings [expr {100.25e-12 + $k * 250e-12 + ($k % 2) * $shift}]
    }
    lassign [crossing_wave $crossings 6.5e-9] times qp qn
    set result [lat_study::divides $times $qp $qn 8e9]
    list [dict get $result divides] [dict get $result reason]
}

test divides-jitter-inside {periods and phase 1.8 % off pass} -body {
    jittered 4.5e-12
} -result {1 {}}

test divides-jitter-past {periods and phase 2.2 % off fail} -body {
    jittered 5.5e-12
} -result {0 {a period 2.2 % off twice the input period; phase drifts 2.2 % of a period}}

# Output of 300 mV with one period of 260 mV, oldest or newest in the window
proc dipped {which} {
    lassign [output_wave 4e9 0.3 7e-9] times qp qn
    if {$which eq "old"} {
        set start [expr {7e-9 - 16 * 250e-12}]
    } else {
        set start [expr {7e-9 - 250e-12}]
    }
    set stop [expr {$start + 250e-12}]
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $stop} {
            lset qp $index [expr {0.9 + ([lindex $qp $index] - 0.9) * 0.26 / 0.3}]
            lset qn $index [expr {0.9 + ([lindex $qn $index] - 0.9) * 0.26 / 0.3}]
        }
        incr index
    }
    set result [lat_study::divides $times $qp $qn 8e9]
    format %.1f [dict get $result swing_min]
}

test divides-swing-both-orders {least swing of the oldest or the newest period} -body {
    list [dipped old] [dipped new]
} -result {260.0 260.0}

test rising-direction {only rising crossings, interpolated} -body {
    lat_study::rising {0 1 2 3 4 5} {-1 1 2 -2 -1 3}
} -result {0.5 4.25}

test average-ramp {trapezoidal mean from the start} -body {
    lat_study::average {0 1 2 4} {0 2 4 8} 1
} -result 5.0

test average-empty {no span after the start fails} -body {
    lat_study::average {0 1 2} {1 1 1} 2
} -returnCodes error -result {lat_study: no span to average after 2 s}

test clock-levels-both-orders {lower high and higher low of the two phases, either order} -body {
    set first [lat_study::clock_levels {0 1 2} {1.19 0.50 1.19} {0.52 1.17 0.52} 0 1.2]
    set second [lat_study::clock_levels {0 1 2} {1.17 0.52 1.17} {0.50 1.19 0.50} 0 1.2]
    lmap levels [list $first $second] {
        list [format %.1f [dict get $levels high_drop]] [format %.1f [dict get $levels swing]]
    }
} -result {{30.0 650.0} {30.0 650.0}}

# ----------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------

proc wave_file {text} {
    set folder [scratch]
    set path [file join $folder wave.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test columns-good {time and named columns} -body {
    set path [wave_file " time v(qp) v(qn)\n 0.0 1.0 0.8\n 1e-12 1.01 0.79\n"]
    set columns [lat_study::read_columns $path {v(qp) v(qn)}]
    file delete -force [file dirname $path]
    set columns
} -result {{0.0 1e-12} {1.0 1.01} {0.8 0.79}}

test columns-header {other columns fail} -body {
    set path [wave_file " time v(qn) v(qp)\n 0.0 1.0 0.8\n 1e-12 1.01 0.79\n"]
    catch {lat_study::read_columns $path {v(qp) v(qn)}} message
    file delete -force [file dirname $path]
    set message
} -result {lat_study: waveform columns 'time v(qn) v(qp)', expected 'time v(qp) v(qn)'}

test columns-garbled {a garbled value fails} -body {
    set path [wave_file " time v(qp) v(qn)\n 0.0 1.0 0.8\n 1e-12 nan 0.79\n"]
    catch {lat_study::read_columns $path {v(qp) v(qn)}} message
    file delete -force [file dirname $path]
    set message
} -result {lat_study: waveform line 3 garbled: ' 1e-12 nan 0.79'}

test columns-short {a missing value fails} -body {
    set path [wave_file " time v(qp) v(qn)\n 0.0 1.0 0.8\n 1e-12 0.79\n"]
    catch {lat_study::read_columns $path {v(qp) v(qn)}} message
    file delete -force [file dirname $path]
    set message
} -result {lat_study: waveform line 3 garbled: ' 1e-12 0.79'}

test columns-missing {a missing file fails} -body {
    lat_study::read_columns [file join [scratch] none.txt] {v(qp)}
} -returnCodes error -match glob -result {lat_study: no waveform *none.txt}

# ----------------------------------------------------------------------
# Candidates and options
# ----------------------------------------------------------------------

test expand-one {one candidate with defaults} -body {
    set candidate [lindex [lat_study::expand ck3.5-d40-q40-p7-r5] 0]
    list [dict get $candidate name] [dict get $candidate lp] [dict get $candidate r]
} -result {ck3.5-d40-q40-p7-r5 0.13 5.0}

test expand-lists {every combination} -body {
    lmap candidate [lat_study::expand ck3.5,4-d40-q32-p7,8-lp0.13,0.26] {dict get $candidate name}
} -result {ck3.5-d40-q32-p7 ck3.5-d40-q32-p7-lp0.26 ck3.5-d40-q32-p8 ck3.5-d40-q32-p8-lp0.26 ck4-d40-q32-p7 ck4-d40-q32-p7-lp0.26 ck4-d40-q32-p8 ck4-d40-q32-p8-lp0.26}

test expand-no-rppd {r0 is no rppd} -body {
    set candidate [lindex [lat_study::expand ck4-d12-q8-p6-r0] 0]
    list [dict get $candidate name] [regexp {rppd} [lat_study::latch $candidate]]
} -result {ck4-d12-q8-p6 0}

test expand-garbled {a garbled field fails} -body {
    lat_study::expand ck4-d12-x8-p6
} -returnCodes error -result {lat_study: garbled field 'x8' in candidate 'ck4-d12-x8-p6'}

test expand-missing {a missing width fails} -body {
    lat_study::expand ck4-d12-p6
} -returnCodes error -result {lat_study: candidate 'ck4-d12-p6' has no field q}

test expand-twice {a field given twice fails} -body {
    lat_study::expand ck4-d12-q8-p6-d16
} -returnCodes error -result {lat_study: field d twice in candidate 'ck4-d12-q8-p6-d16'}

test expand-short-pmos {a PMOS under the minimum length fails} -body {
    lat_study::expand ck4-d12-q8-p6-lp0.12
} -returnCodes error -result {lat_study: ck4-d12-q8-p6-lp0.12 has a PMOS length under 0.13 um}

test fingers-split {fingers of at most 3 um, all equal} -body {
    list [lat_study::fingers 3.0] [lat_study::fingers 3.5] [lat_study::fingers 40]
} -result {{3.0000 1} {1.7500 2} {2.8571 14}}

test latch-broken {the broken copy takes the quad's gates from GP and GN} -body {
    set candidate [lindex [lat_study::expand ck4-d12-q8-p6] 0]
    set text [lat_study::latch $candidate 1]
    list [regexp -line {^XMQP QP GN SQ VSS } $text] [regexp -line {^XMQN QN GP SQ VSS } $text] \
        [regexp -line {^XMQP QP QN SQ VSS } [lat_study::latch $candidate]]
} -result {1 1 1}

test options-unknown {an unknown option fails with a non-zero exit} -body {
    script levels -corners slow ck4-d12-q8-p6
} -result {1 {lat_study: unknown option '-corners'}}

test options-jobs {a zero job count fails} -body {
    script levels -j 0 ck4-d12-q8-p6
} -result {1 {lat_study: -j needs a positive count, got '0'}}

test options-none {no candidate fails} -body {
    script divider -j 3
} -result {1 {lat_study: no candidate}}

test options-mode {an unknown mode fails} -body {
    lindex [script sweep ck4-d12-q8-p6] 0
} -result 1

test options-clock {an unknown divider clock fails} -body {
    script divider -clock sine ck4-d12-q8-p6
} -result {1 {lat_study: unknown divider clock 'sine', expected ideal, square, buf250, buf500}}

test options-corner {an unknown corner fails} -body {
    script levels -corner fast ck4-d12-q8-p6
} -result {1 {lat_study: unknown corner 'fast', expected typical or slow}}

test options-drop {a clock drop past 0.2 V fails} -body {
    script levels -clock-drop 0,0.25 ck4-d12-q8-p6
} -result {1 {lat_study: -clock-drop needs drops of 0 to 0.2 V, got '0.25'}}

test report-garbled {a file that is no saved table fails} -body {
    set path [wave_file "not a table"]
    set result [script report $path]
    file delete -force [file dirname $path]
    lindex $result 0
} -result 1

# ----------------------------------------------------------------------
# Kit runs
# ----------------------------------------------------------------------

set kit_candidate [lindex [lat_study::expand ck3.5-d40-q40-p7-r5] 0]

# One levels deck at typical 27 C, kept for the tests below
proc kit_rows {} {
    global kit_rows kit_candidate
    if {![info exists kit_rows]} {
        set results [lat_study::run_all [list [list levels \
            [lat_study::levels_deck $kit_candidate typical 27]]]]
        lassign [dict get $results levels] status output folder
        if {$status} {
            error "lat_study.test: ngspice failed, output in $folder"
        }
        set kit_rows [lat_study::parse_levels $output 27]
        file delete -force $folder
    }
    return $kit_rows
}

# The loop gain from the AC run against gm over the sum of the output's
# conductances, from the device operating points of the same copy
test kit-loop-gain {AC loop gain equals gm over the output conductances within 3 %} -body {
    set misses {}
    dict for {index condition} [dict get [kit_rows] 27] {
        dict with condition terms {}
        set hand [expr {$gm / ($gdsq + $gdsd + $gdsp + $grppd)}]
        set gain [dict get $condition loop]
        if {abs($gain / $hand - 1) > 0.03} {
            lappend misses "condition $index gain $gain against $hand"
        }
    }
    set misses
} -result {}

# Every meter on its device: the clock currents make up the supply, and
# the data pair's the clock device's below it
test kit-meters {the clock devices carry IDD and the data pair MCKP's current within 0.5 %} -body {
    set misses {}
    dict for {index condition} [dict get [kit_rows] 27] {
        dict for {state row} [dict get $condition state] {
            dict with row {}
            if {abs(($ickp + $ickn) / $idd - 1) > 0.005} {
                lappend misses "condition $index state $state clock [expr {$ickp + $ickn}] against $idd"
            }
            if {abs(($idp + $idn) - $ickp) > 0.005 * $idd} {
                lappend misses "condition $index state $state pair [expr {$idp + $idn}] against $ickp"
            }
        }
    }
    set misses
} -result {}

# Settled levels of a transient with fast edges against the quasi-static
# sweep, condition 0 (clock 650 mV and data 250 mV, both high at VDD)
test kit-transient {DC levels match a transient within 3 mV and IDD within 2 %} -body {
    set deck [lat_study::header typical 27 "lat_study.test transient"]
    append deck [lat_study::latch $kit_candidate]
    append deck {
Vsupply VDD 0 {vdd}
Vckp CKP 0 PWL(0 1.2 3.05n 1.2 3.075n 0.55)
Vckn CKN 0 PWL(0 0.55 3n 0.55 3.025n 1.2)
Vdp  DP  0 PWL(0 1.2 6n 1.2 6.025n 0.95)
Vdn  DN  0 PWL(0 0.95 6n 0.95 6.025n 1.2)
Xlat DP DN CKP CKN QP QN VDD 0 lat
.control
set num_threads=1
tran 2p 9n
meas tran t_qp0 avg v(qp) from=2.5n to=3n
meas tran t_qn0 avg v(qn) from=2.5n to=3n
meas tran t_id0 avg i(vsupply) from=2.5n to=3n
meas tran t_qp1 avg v(qp) from=5.5n to=6n
meas tran t_qn1 avg v(qn) from=5.5n to=6n
meas tran t_id1 avg i(vsupply) from=5.5n to=6n
meas tran t_qp2 avg v(qp) from=8.5n to=9n
meas tran t_qn2 avg v(qn) from=8.5n to=9n
meas tran t_id2 avg i(vsupply) from=8.5n to=9n
.endc
.end
}
    set results [lat_study::run_all [list [list transient $deck]]]
    lassign [dict get $results transient] status output folder
    if {$status} {
        error "lat_study.test: ngspice failed, output in $folder"
    }
    lat_study::refuse_errors $output
    set figures [figures::parse $output {t_qp0 t_qn0 t_id0 t_qp1 t_qn1 t_id1 t_qp2 t_qn2 t_id2}]
    file delete -force $folder

    set misses {}
    foreach state {0 1 2} {
        set row [dict get [kit_rows] 27 0 state $state]
        foreach key {qp qn} {
            set value [lindex [dict get $figures t_${key}$state] 0]
            if {abs($value - [dict get $row $key]) > 3e-3} {
                lappend misses "state $state $key $value against [dict get $row $key]"
            }
        }
        set current [expr {-[lindex [dict get $figures t_id$state] 0]}]
        if {abs($current / [dict get $row idd] - 1) > 0.02} {
            lappend misses "state $state idd $current against [dict get $row idd]"
        }
    }
    set misses
} -result {}

# The divider's feedback and clock phases: the chosen latch divides at
# 2 GHz at the slow corner, at exactly 1 GHz
test kit-divider {a 2 GHz ideal clock gives exactly 1 GHz at slow 125 C} -body {
    set saved $lat_study::rate
    set lat_study::rate 2e9
    set table [lat_study::dividers [list $kit_candidate] ideal slow 125]
    set lat_study::rate $saved
    set result [dict get $table [dict get $kit_candidate name] ideal]
    list [dict get $result divides] [format %.4f [expr {[dict get $result frequency] / 1e9}]]
} -result {1 1.0000}

cleanupTests
