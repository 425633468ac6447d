# ----------------------------------------------------------------------
# div_bench.test
# Divider bench run on a behavioural stub and the schematic
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]

set deck      [file join $root bench decks cml_div2_x1.sp]
set stub      [file join $cases div2_x1_stub.sp]
set free_deck [file join $cases div2_x1_free.sp]

set spec_names {swing_mv voh_drop_mv idd_ma divides_1ghz swing_1ghz_mv
    divides_8ghz swing_8ghz_mv divides_12ghz swing_12ghz_mv divides_20ghz
    swing_20ghz_mv delay_ps}
set char_names {divides out_swing_mv}

# Stub parameters of the first spec case, each case changes some
set base {
    stub_mode 0 stub_order 1 stub_side 1 stub_shrink 0 stub_ripple 0
    stub_tau 2e-12 stub_tdr 40e-12 stub_tdf 25e-12 stub_stop 1
    stub_base 1e-9 stub_cycle 4 stub_split 2 stub_width 1 stub_phase 0
}

# Typical corner of the schematic runs
set corner {mos mos_tt res res_typ vdd 1.2 temp 27}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# The deck's text with its hooks set.  The deck's own title
# line is dropped, because only the wrapper's first line is the title.
proc deck_body {mode rate {deck ""}} {
    if {$deck eq ""} {
        set deck $::deck
    }
    set text [read_text $deck]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    foreach {name value} [list char_mode $mode char_rate $rate] {
        if {[regsub -line "^\\.param $name = 0\$" $body ".param $name = $value" body] != 1} {
            error "div_bench: no hook $name in the deck"
        }
    }
    return $body
}

proc run_ngspice {folder wrapper} {
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $wrapper 2>@1} output
    cd $here
    file delete -force $folder
    return $output
}

# The bench on the stub, which needs no models.  The bench keeps {vdd},
# so the wrapper gives it as a parameter.
proc run_bench {params {mode 0} {rate 0} {cell ""} {deck ""}} {
    if {$cell eq ""} {
        set cell $::stub
    }
    set folder [scratch]
    set wrapper [file join $folder wrapper.sp]
    set handle [open $wrapper w]
    puts $handle "* div_bench wrapper"
    puts $handle ".param vdd = 1.2"
    dict for {name value} [dict merge $::base $params] {
        puts $handle ".param $name = $value"
    }
    if {$cell ne "none"} {
        puts $handle ".include $cell"
    }
    puts -nonewline $handle [deck_body $mode $rate $deck]
    close $handle
    run_ngspice $folder $wrapper
}

# A deck on the schematics of cml_bias, cml_buf_x1 and cml_div2_x1 with
# the kit's models at the typical corner.  The kit's .spiceinit loads the
# OSDI models, so ngspice starts in the run folder.
proc run_schematic {body} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "div_bench: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    file copy [file join $models .spiceinit] $folder
    set wrapper [file join $folder wrapper.sp]
    set handle [open $wrapper w]
    puts $handle "* div_bench schematic wrapper"
    puts $handle ".param vdd = [dict get $::corner vdd]"
    puts $handle ".temp [dict get $::corner temp]"
    puts $handle ".lib [file join $models models cornerMOSlv.lib] [dict get $::corner mos]"
    puts $handle ".lib [file join $models models cornerRES.lib] [dict get $::corner res]"
    foreach cell {cml_bias cml_buf_x1 cml_div2_x1} {
        puts $handle [read_text [file join $::root cdl $cell.cdl]]
    }
    puts -nonewline $handle $body
    close $handle

    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set output [run_ngspice $folder $wrapper]
    unset ::env(PDK)
    array set ::env $saved
    return $output
}

# One run of each variant, kept for the tests that read it
proc bench_output {key params {mode 0} {rate 0}} {
    global outputs
    if {![info exists outputs($key)]} {
        set outputs($key) [run_bench $params $mode $rate]
    }
    return $outputs($key)
}

proc close_to {value expected {absolute 0.01}} {
    expr {abs($value - $expected) <= $absolute}
}

# Figures against expected values, a list of mismatches.  Settled levels
# are held to 0.01 mV.  A divided swing is held to 0.2 mV, because the
# transient accepts the stub's clipped output up to its relative
# tolerance of 1e-3 past the clip, about 0.13 mV.
proc compare {figures expected} {
    set misses {}
    dict for {name values} $expected {
        set printed [dict get $figures $name]
        if {[llength $printed] != [llength $values]} {
            lappend misses "$name printed $printed"
            continue
        }
        set absolute [expr {[string match swing_*ghz_mv $name] ? 0.2 : 0.01}]
        foreach value $printed want $values {
            if {![close_to $value $want $absolute]} {
                lappend misses "$name $value not $want"
            }
        }
    }
    return $misses
}

# A copy with its text changed, in a scratch folder, as a deliberate test
# change that its first line states
proc variant {path pattern replacement {note "deliberate test change"}} {
    set folder [scratch]
    set copy [file join $folder [file tail $path]]
    set text [read_text $path]
    if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
        error "div_bench: no '$pattern' in [file tail $path]"
    }
    set handle [open $copy w]
    puts $handle "* $note: '$pattern' rewritten"
    puts -nonewline $handle $text
    close $handle
    return $copy
}

# The delays to the output's rising and falling crossing that the bench
# logs, in ps
proc logged_delays {output} {
    if {![regexp -line {^  delay to the output rising (\S+) ps, falling (\S+) ps$} $output -> up down]} {
        error "div_bench: no delay line"
    }
    list $up $down
}

# ----------------------------------------------------------------------
# Expected stub figures
# ----------------------------------------------------------------------

# Weight q of the level runs 0 to 2 (u = 0.89, 0.77 and 0.65), the stub's
# output levels in mV below VDD give a least swing 259.5 + q and a
# greatest 300 + 4q in each run, a VOH drop of 30.5 + 2q and a current of
# 1.6025 + 0.01q mA over whole periods.  Every worst value is at weight 2
# or 0, which lies at run 0 in one order and at run 2 in the other.  The
# divider's own swing in each period is 299.5 + 4q less the shrink, with
# q of the run clocked by cml_buf_x1.
proc weights {order} {
    lmap run {0 1 2} {expr {min(2.0, max(0.0, 1 + $order * (1 - $run)))}}
}

proc spec_expected {order {shrink 0}} {
    set q0 [lindex [weights $order] 0]
    set divided [expr {299.5 + 4 * $q0 - $shrink}]
    dict create \
        swing_mv       {259.5 308.0} \
        voh_drop_mv    34.5 \
        idd_ma         1.6225 \
        divides_1ghz   1 \
        swing_1ghz_mv  $divided \
        divides_8ghz   1 \
        swing_8ghz_mv  $divided \
        divides_12ghz  1 \
        swing_12ghz_mv $divided \
        divides_20ghz  1 \
        swing_20ghz_mv $divided
}

# ----------------------------------------------------------------------
# Hooks
# ----------------------------------------------------------------------

test hooks {each characterisation hook is a plain line of its own} -body {
    set text [read_text $deck]
    list [regexp -all -line {^\.param char_rate = 0$} $text] \
        [regexp -all -line {^\.param char_mode = 0$} $text] \
        [expr {[regexp -all -line {char_rate|char_mode} $text] > 2}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Spec runs
# ----------------------------------------------------------------------

test spec-early {every worst value at run 0 and the slower edge rising} -body {
    set output [bench_output early {}]
    compare [figures::parse $output $spec_names] [spec_expected 1]
} -result {}

test spec-late {every worst value at run 2 and the slower edge falling} -body {
    set output [bench_output late {stub_order -1 stub_side 0 stub_tdr 25e-12 stub_tdf 40e-12}]
    compare [figures::parse $output $spec_names] [spec_expected -1]
} -result {}

test spec-weights {the runs see the weights of the stub in order} -body {
    set output [bench_output early {}]
    set swings [regexp -all -line -inline {^  swing (\S+) to (\S+) mV} $output]
    lmap {line low high} $swings {format %.1f $low}
} -result {261.5 260.5 259.5}

test spec-run-levels {the runs put the stated clocks on the divider} -body {
    set output [bench_output early {}]
    set lines [regexp -all -line -inline {^  clock at the divider: swing at least (\S+) mV, high at most (\S+) mV below VDD$} $output]
    lmap {line swing drop} $lines {format "%.1f %.1f" $swing $drop}
} -result {{800.0 45.0} {650.0 20.0} {650.0 0.0}}

# The slave toggles about 11 ps after the clock crossing, then the stub
# delays the rising and falling edges by 40 and 25 ps
test spec-delay-early {the delay is the rising edge's, the later one} -body {
    set output [bench_output early {}]
    lassign [logged_delays $output] up down
    set delay [dict get [figures::parse $output $spec_names] delay_ps]
    list [close_to [expr {$up - $down}] 15.0 0.5] [expr {$delay == $up}] \
        [expr {$delay > 45 && $delay < 55}]
} -result {1 1 1}

test spec-delay-late {the delay is the falling edge's, the later one} -body {
    set output [bench_output late {stub_order -1 stub_side 0 stub_tdr 25e-12 stub_tdf 40e-12}]
    lassign [logged_delays $output] up down
    set delay [dict get [figures::parse $output $spec_names] delay_ps]
    list [close_to [expr {$down - $up}] 15.0 0.5] [expr {$delay == $down}] \
        [expr {$delay > 45 && $delay < 55}]
} -result {1 1 1}

# A slave of 25 ps keeps 288.7 mV at 12 GHz and 233.4 mV at 20 GHz
test spec-rates {a slow slave divides up to 12 GHz and misses 20 GHz on its swing} -body {
    set figures [figures::parse [bench_output slow {stub_tau 25e-12}] $spec_names]
    list {*}[lmap name {divides_1ghz divides_8ghz divides_12ghz divides_20ghz} {
            format %g [dict get $figures $name]
        }] \
        [expr {[dict get $figures swing_12ghz_mv] > 250}] \
        [expr {[dict get $figures swing_20ghz_mv] < 250}]
} -result {1 1 1 0 1 1}

test spec-ripple-past {2.2 mV of ripple in a window prints no figures} -body {
    set output [run_bench {stub_ripple 1.1e-3}]
    list [regexp -line {^Error: cml_div2_x1 bench, half 4 of run 0 did not settle$} $output] \
        [catch {figures::parse $output $spec_names} message] $message
} -result {1 1 {figures: missing figure swing_mv}}

test spec-ripple-within {1.8 mV of ripple in a window settles} -body {
    set output [run_bench {stub_ripple 0.9e-3}]
    set figures [figures::parse $output $spec_names]
    list [regexp -line {^Error} $output] [expr {abs([lindex [dict get $figures swing_mv] 0] - 259.5) < 2}]
} -result {0 1}

test spec-follower {a divider whose output follows the clock prints no figures} -body {
    set output [run_bench {stub_mode 1}]
    list [regexp -line {^Error: cml_div2_x1 bench, half 5 of run 0 does not follow a division by 2$} $output] \
        [catch {figures::parse $output $spec_names} message] $message
} -result {1 1 {figures: missing figure swing_mv}}

test spec-no-cell {a deck without the cell prints no figures} -body {
    figures::parse [run_bench {} 0 0 none] $spec_names
} -returnCodes error -result {figures: missing figure swing_mv}

test spec-no-driver {a deck without cml_buf_x1 prints no figures} -setup {
    set copy [variant $stub {^\.subckt cml_buf_x1 } {.subckt other_buf_x1 }]
} -body {
    figures::parse [run_bench {} 0 0 $copy] $spec_names
} -cleanup {
    file delete -force [file dirname $copy]
} -returnCodes error -result {figures: missing figure swing_mv}

test spec-no-bias {a deck without cml_bias prints no figures} -setup {
    set copy [variant $stub {^\.subckt cml_bias } {.subckt other_bias }]
} -body {
    figures::parse [run_bench {} 0 0 $copy] $spec_names
} -cleanup {
    file delete -force [file dirname $copy]
} -returnCodes error -result {figures: missing figure swing_mv}

test spec-garbled-cell {a cell that does not parse prints no figures} -setup {
    set copy [variant $stub {^(BQP +QP +0 V = ).*$} {\1v(VDD) - * (}]
} -body {
    figures::parse [run_bench {} 0 0 $copy] $spec_names
} -cleanup {
    file delete -force [file dirname $copy]
} -returnCodes error -result {figures: missing figure swing_mv}

# The square root of -1 from 20 ns stops the level runs of 48 ns
test spec-stopped {a transient that stops early prints no figures} -setup {
    set copy [variant $stub {^(Bsupply VDD +VSS I = 1e-3 \* \(1\.6 .*)$} {\1 + (time > 20e-9 ? sqrt(-1) : 0)}]
} -body {
    set output [run_bench {} 0 0 $copy]
    list [regexp -line {^Error: cml_div2_x1 bench, run 0 stopped at } $output] \
        [catch {figures::parse $output $spec_names} message] $message
} -cleanup {
    file delete -force [file dirname $copy]
} -result {1 1 {figures: missing figure swing_mv}}

# ----------------------------------------------------------------------
# One run at a given rate
# ----------------------------------------------------------------------

# Pattern of mode 2 at 1 GHz, in input periods
proc pattern {cycle split width {more {}}} {
    dict merge [dict create stub_mode 2 stub_base 1e-9 stub_cycle $cycle \
        stub_split $split stub_width $width] $more
}

# Divides, the swing against the expected one within 0.2 mV as in
# compare, and the mean period to 0.01 ps
proc char_run {params {rate 1e9} {swing 307.5}} {
    set output [run_bench $params 1 $rate]
    set figures [figures::parse $output $::char_names]
    set period -1
    if {[dict exists $figures out_period_ps]} {
        set period [format %.2f [dict get $figures out_period_ps]]
    }
    list [format %g [dict get $figures divides]] \
        [close_to [dict get $figures out_swing_mv] $swing 0.2] $period
}

test char-divides {a divider that divides at 2 GHz prints 1} -body {
    char_run {} 2e9
} -result {1 1 1000.00}

test char-input-rate {an output at the input rate prints 0} -body {
    char_run {stub_mode 1} 2e9
} -result {0 1 500.00}

# The pattern's highs and lows fall on either clock phase, so the least
# swing lies between 250 mV and 307.5 mV
test char-third {an output at a third of the input rate prints 0 on its period} -body {
    set output [run_bench [pattern 3 0 1.5] 1 1e9]
    set figures [figures::parse $output $char_names]
    set swing [dict get $figures out_swing_mv]
    list [dict get $figures divides] [expr {$swing > 250 && $swing < 307.7}] \
        [format %.2f [dict get $figures out_period_ps]]
} -result {0.0 1 3000.00}

test char-stuck {an output that never moves prints 0 and no period} -body {
    set output [run_bench {stub_mode 3 stub_stop 0} 1 1e9]
    set figures [figures::parse $output $char_names]
    list [dict get $figures divides] [dict exists $figures out_period_ps] \
        [regexp -line {^no output period: fewer than two rising crossings with 50 mV of swing$} $output]
} -result {0.0 0 1}

test char-stops {an output that stops after 40 input periods prints 0} -body {
    lindex [char_run {stub_mode 3 stub_stop 40e-9}] 0
} -result 0

# Least swing 299.5 mV less the shrink, at weight 0
test char-swing-under {249.5 mV of swing prints 0} -body {
    char_run {stub_order -1 stub_shrink 50} 1e9 249.5
} -result {0 1 2000.00}

test char-swing-over {250.5 mV of swing prints 1} -body {
    char_run {stub_order -1 stub_shrink 49} 1e9 250.5
} -result {1 1 2000.00}

# Periods of 2 (1 + e) and 2 (1 - e) input periods in turn, locked on
# average
proc period_case {offset} {
    set output [run_bench [pattern 4 [expr {2 * (1 + $offset)}] 1] 1 1e9]
    if {![regexp -line {worst period (\S+) % off} $output -> worst]} {
        error "div_bench: no worst period in the log"
    }
    list [dict get [figures::parse $output $::char_names] divides] [format %.2f $worst]
}

test char-period-past {periods 2.1 % off print 0} -body {
    period_case 0.021
} -result {0.0 2.10}

test char-period-within {periods 1.9 % off print 1} -body {
    period_case 0.019
} -result {1.0 1.90}

# A steady period 1.8 % long slips by 0.54 input periods over the judged
# periods, so the last span holds its rising crossing but not its falling
test char-unlocked {an output 1.8 % slow that slips off the input prints 0} -body {
    set output [run_bench [pattern 2.036 0 1.018] 1 1e9]
    list [dict get [figures::parse $output $char_names] divides] \
        [regexp -line {worst period 1.8\d* % off, [1-9]\d* spans off lock} $output]
} -result {0.0 1}

# Rising crossings at 1.94 + 2k or 1.98 + 2k input periods, the pattern
# held low from 47.5, so the last rising crossing lies 2.06 or 2.02 input
# periods before the end, against 2.04
test char-end-past {a last crossing 2.06 input periods before the end prints 0} -body {
    lindex [char_run [pattern 2 0 1 {stub_phase 1.915 stub_stop 47.5e-9}]] 0
} -result 0

test char-end-within {a last crossing 2.02 input periods before the end prints 1} -body {
    lindex [char_run [pattern 2 0 1 {stub_phase 1.955 stub_stop 47.5e-9}]] 0
} -result 1

test char-no-rate {char_mode 1 without a rate prints no figures} -body {
    set output [run_bench {} 1 0]
    list [regexp -line {^Error: cml_div2_x1 bench, char_mode 1 needs char_rate above 0$} $output] \
        [catch {figures::parse $output $char_names} message] $message
} -result {1 1 {figures: missing figure divides}}

test char-bad-mode {an unknown char_mode prints no figures} -body {
    set output [run_bench {} 3 0]
    list [regexp -line {^Error: cml_div2_x1 bench, char_mode 3 is not 0, 1 or 2$} $output] \
        [catch {figures::parse $output {sof_ghz}} message] $message
} -result {1 1 {figures: missing figure sof_ghz}}

# ----------------------------------------------------------------------
# Free run
# ----------------------------------------------------------------------

# A pattern of one 0.6 ns period is 1/0.6 GHz by hand
test free-pattern {a free-running output of 0.6 ns prints 1.6667 GHz} -body {
    set output [run_bench {stub_mode 2 stub_base 0.3e-9 stub_cycle 2 stub_split 0 stub_width 1} 2 0]
    set sof [dict get [figures::parse $output {sof_ghz}] sof_ghz]
    list [regexp -line {^Error} $output] [close_to $sof [expr {1 / 0.6}] 1e-4]
} -result {0 1}

test free-stuck {a divider that does not oscillate prints no figure} -body {
    set output [run_bench {} 2 0]
    list [regexp -line {^Error: cml_div2_x1 bench, free run does not oscillate, } $output] \
        [catch {figures::parse $output {sof_ghz}} message] $message
} -result {1 1 {figures: missing figure sof_ghz}}

test free-unsteady {a free run whose periods differ by 2.1 % prints no figure} -body {
    set output [run_bench {stub_mode 2 stub_base 0.3e-9 stub_cycle 4 stub_split 2.042 stub_width 1} 2 0]
    list [regexp -line {^Error: cml_div2_x1 bench, free run periods are not steady$} $output] \
        [catch {figures::parse $output {sof_ghz}} message] $message
} -result {1 1 {figures: missing figure sof_ghz}}

# The schematic oscillates with its clock pins at VDD - 0.15 V at typical
# 27 C, not at the class's middle, so the deck's copy holds them there.
# The second deck runs 80 ns and its crossings are counted here over the
# last 40 ns, against the deck's last 16 periods.
proc rising_crossings {path start} {
    set times {}
    set previous ""
    foreach line [split [read_text $path] \n] {
        if {[llength $line] < 2} {
            continue
        }
        lassign $line time value
        if {$previous ne "" && $time >= $start && $previous < 0 && $value >= 0} {
            lappend times [expr {$previous_time + ($time - $previous_time) * (0 - $previous) / ($value - $previous)}]
        }
        set previous $value
        set previous_time $time
    }
    return $times
}

test free-schematic {the deck's SOF agrees with a count over a longer run within 1 %} -setup {
    set copy [variant $deck {^(    compose ckdrops  values) 0\.3625 0\.3625$} {\1 0.15   0.15} \
        "test copy with the clock pins at VDD - 0.15 V"]
    set folder [scratch]
} -body {
    set output [run_schematic [deck_body 2 0 $copy]]
    set sof [dict get [figures::parse $output {sof_ghz}] sof_ghz]

    set body [read_text $free_deck]
    set body [string range $body [expr {[string first \n $body] + 1}] end]
    set wave [file join $folder wave.txt]
    set output [run_schematic [string map [list @WAVE@ $wave] $body]]
    set crossings [rising_crossings $wave 40e-9]
    set count [llength $crossings]
    if {$count < 20} {
        error "div_bench: $count crossings in the second run\n$output"
    }
    set counted [expr {1e-9 * ($count - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
    list [expr {$sof > 1.0}] [expr {abs($sof / $counted - 1) < 0.01}]
} -cleanup {
    file delete -force [file dirname $copy] $folder
} -result {1 1}

# The stub at another supply and temperature, in spec mode
proc run_at {vdd temp} {
    set folder [scratch]
    set wrapper [file join $folder wrapper.sp]
    set handle [open $wrapper w]
    puts $handle "* div_bench wrapper"
    puts $handle ".param vdd = $vdd"
    puts $handle ".temp $temp"
    dict for {name value} $::base {
        puts $handle ".param $name = $value"
    }
    puts $handle ".include $::stub"
    puts -nonewline $handle [deck_body 0 0]
    close $handle
    run_ngspice $folder $wrapper
}

proc printed_rates {output} {
    lmap rate {1 8 12 20} {regexp -line "^divides_${rate}ghz = " $output}
}

test rates-slow-hot {slow 125 C prints every rate} -body {
    printed_rates [run_at 1.08 125]
} -result {1 1 1 1}

test rates-slow-room {slow 27 C prints 1 GHz only} -body {
    set output [run_at 1.08 27]
    list [printed_rates $output] [regexp -line {^swing_mv = } $output]
} -result {{1 0 0 0} 1}

test rates-typical-cold {typical -40 C prints 1 GHz only} -body {
    printed_rates [run_at 1.2 -40]
} -result {1 0 0 0}

test rates-typical-room {typical 27 C prints every rate} -body {
    printed_rates [run_at 1.2 27]
} -result {1 1 1 1}

test rates-just-past {126 C at the slow supply leaves the fast rates out} -body {
    printed_rates [run_at 1.08 126]
} -result {1 0 0 0}

cleanupTests
