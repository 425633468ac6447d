# ----------------------------------------------------------------------
# char.test
# Characterisation: range search, deck output, options and runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set char_script [file join $root bench char.tcl]
source $char_script
source [file join $root tests common.tcl]

set stub_deck  [file join $cases div2_stub.sp]
set stand_deck [file join $cases div2_x1_char.sp]
set kit_deck   [file join $root bench decks kit_div2.sp]

set ratio [expr {sqrt(2.0)}]
set scratch_folders {}

# Relative limits of the second simulations and margin of the edge check
set sof_limit   0.02
set edge_margin 1.05

proc script {args} {
    run_script $::char_script {*}$args
}

# ----------------------------------------------------------------------
# Fake simulator
# ----------------------------------------------------------------------

# A rate divides inside any of the bands, {low high} in Hz
proc in_band {bands rate} {
    foreach band $bands {
        lassign $band low high
        if {$rate >= $low && $rate <= $high} {
            return 1
        }
    }
    return 0
}

# Deck output of one mode 1 run: twice the input period and 300 mV when
# divided, else a free-running 2.2 GHz with 120 mV
proc fake_output {bands rate} {
    if {[in_band $bands $rate]} {
        format "divides = 1\nout_swing_mv = 300\nout_period_ps = %.9g\n" [expr {2e12 / $rate}]
    } else {
        format "divides = 0\nout_swing_mv = 120\nout_period_ps = 454.5\n"
    }
}

# Runner of search: every batch of rates goes to calls
proc fake_runner {bands rates} {
    lappend ::calls $rates
    lmap rate $rates {fake_output $bands $rate}
}

proc fake_judge {output rate} {
    char::rate_result $output $rate 250
}

proc fake_search {bands start low high {steps 5} {order up}} {
    set ::calls {}
    char::search [list fake_runner $bands] fake_judge $start $low $high $::ratio $steps $order
}

# Whether an edge found brackets the true edge, inside dividing and
# outside not, one resolution apart
proc brackets {search side truth steps} {
    set edge [dict get $search edges $side]
    if {![dict get $edge found]} {
        return "no $side edge"
    }
    set inside [dict get $edge inside]
    set outside [dict get $edge outside]
    set spread [expr {max($inside, $outside) / min($inside, $outside)}]
    set resolution [char::resolution $::ratio $steps]
    if {abs($spread / $resolution - 1) > 1e-9} {
        return "$side bracket $spread, resolution $resolution"
    }
    if {($side eq "lower" && !($outside < $truth && $truth <= $inside)) || \
            ($side eq "upper" && !($inside <= $truth && $truth < $outside))} {
        return "$side edge $truth outside $inside to $outside"
    }
    return ok
}

proc edge_rates {search side} {
    list [dict get $search edges $side found] [format %.6g [dict get $search edges $side inside]]
}

# ----------------------------------------------------------------------
# Range search
# ----------------------------------------------------------------------

# The failing case of the design review: 1 GHz fails, 2 and 4 divide, 8
# fails.  A bisection from 0.5 to 20 GHz tries 10.25 GHz first and
# reports a bound; the search from 4 GHz (an SOF of 2 GHz) finds both.
test search-both-ends {a band failing at both ends has both edges found} -body {
    set bands {{1.5e9 6e9}}
    list [lmap rate {1e9 2e9 4e9 8e9} {in_band $bands $rate}] \
        [brackets [fake_search $bands 4e9 -8 2] lower 1.5e9 5] \
        [brackets [fake_search $bands 4e9 -8 2] upper 6e9 5]
} -result {{0 1 1 0} ok ok}

test search-runs {start, grid and five steps on each edge, both edges in one batch} -body {
    set search [fake_search {{1.5e9 6e9}} 4e9 -8 2]
    list [llength [dict get $search records]] [lmap batch $::calls {llength $batch}]
} -result {21 {1 10 2 2 2 2 2}}

test search-records-sorted {records run from the lowest rate to the highest} -body {
    set search [fake_search {{1.5e9 6e9}} 4e9 -8 2]
    set rates [lmap record [dict get $search records] {dict get $record rate}]
    expr {$rates eq [lsort -real $rates]}
} -result 1

test search-split-above {a dividing grid point above a failing one fails} -body {
    fake_search {{2.5e9 6e9} {10e9 12e9}} 4e9 -8 4
} -returnCodes error -result {char: split band, the band of 2.828 to 5.657 GHz and dividing apart from it at 11.31 GHz}

test search-split-below {a dividing grid point below a failing one fails} -body {
    fake_search {{0.9e9 1.1e9} {2.5e9 6e9}} 4e9 -8 2
} -returnCodes error -result {char: split band, the band of 2.828 to 5.657 GHz and dividing apart from it at 1 GHz}

test search-start-fails {a start that does not divide fails before the grid} -body {
    set code [catch {fake_search {{1e9 3e9}} 4e9 -8 2} message]
    list $code $message [llength $::calls]
} -result {1 {char: the start rate 4 GHz does not divide} 1}

test search-orders {the grid scanned up and down gives the same edges} -body {
    set bands {{1.5e9 6e9}}
    set up [fake_search $bands 4e9 -8 2 5 up]
    set up_grid [lindex $::calls 1]
    set down [fake_search $bands 4e9 -8 2 5 down]
    set down_grid [lindex $::calls 1]
    list [expr {[dict get $up edges] eq [dict get $down edges]}] \
        [expr {$up_grid eq [lsort -real -increasing $up_grid]}] \
        [expr {$down_grid eq [lsort -real -decreasing $down_grid]}]
} -result {1 1 1}

test search-order-garbled {an unknown grid order fails} -body {
    fake_search {{1.5e9 6e9}} 4e9 -8 2 5 sideways
} -returnCodes error -result {char: grid order 'sideways', expected up or down}

# The first bisection point of the upper edge lies between 5.657 and 8 GHz
set first_middle [expr {sqrt((4e9 * pow($ratio, 1)) * (4e9 * pow($ratio, 2)))}]

test search-just-past-point {an edge just above or below a bisection point} -body {
    set above [fake_search [list [list 1.5e9 [expr {$first_middle * (1 + 1e-9)}]]] 4e9 -8 2]
    set below [fake_search [list [list 1.5e9 [expr {$first_middle * (1 - 1e-9)}]]] 4e9 -8 2]
    list [expr {[dict get $above edges upper inside] >= $first_middle}] \
        [expr {[dict get $below edges upper outside] <= $first_middle}] \
        [expr {[dict get $below edges upper inside] < $first_middle}]
} -result {1 1 1}

test search-resolution {the bracket after one and after four steps is the stated resolution} -body {
    list [brackets [fake_search {{1.5e9 6e9}} 4e9 -8 2 1] upper 6e9 1] \
        [brackets [fake_search {{1.5e9 6e9}} 4e9 -8 2 4] upper 6e9 4] \
        [format %.5f [char::resolution $ratio 4]] [format %.5f [char::resolution $ratio 5]]
} -result {ok ok 1.02190 1.01089}

test search-grid-end {a band reaching the grid's lowest rate has no lower edge} -body {
    set search [fake_search {{0.1e9 6e9}} 4e9 -8 2]
    list [edge_rates $search lower] [brackets $search upper 6e9 5] [llength [dict get $search records]]
} -result {{0 2.5e+08} ok 16}

test search-only-start {a band of the start alone is bisected on both sides} -body {
    set search [fake_search {{3.8e9 4.2e9}} 4e9 -8 2]
    list [brackets $search lower 3.8e9 5] [brackets $search upper 4.2e9 5]
} -result {ok ok}

test search-static {a static divider from its lowest grid point} -body {
    set search [fake_search {{0 3.2e9}} 1e9 0 8]
    list [edge_rates $search lower] [brackets $search upper 3.2e9 5]
} -result {{0 1e+09} ok}

test search-garbled {a garbled run fails the search} -body {
    proc garbled_runner {rates} {
        lmap rate $rates {
            if {$rate > 5e9} {string map {out_period_ps out_perod_ps} [fake_output {{1.5e9 6e9}} $rate]} \
            else {fake_output {{1.5e9 6e9}} $rate}
        }
    }
    char::search garbled_runner fake_judge 4e9 -8 2 $ratio 5
} -returnCodes error -result {figures: missing figure out_period_ps}

test search-short {a runner with too few outputs fails} -body {
    proc short_runner {rates} {
        lrange [lmap rate $rates {fake_output {{1.5e9 6e9}} $rate}] 1 end
    }
    char::search short_runner fake_judge 4e9 -8 2 $ratio 5
} -returnCodes error -result {char: runner gave 0 outputs, expected 1}

test search-error-line {an ngspice error in a grid run fails the search} -body {
    proc error_runner {rates} {
        lmap rate $rates {
            set text [fake_output {{1.5e9 6e9}} $rate]
            if {$rate < 1e9} {
                set text "Error: timestep too small\n$text"
            }
            set text
        }
    }
    char::search error_runner fake_judge 4e9 -8 2 $ratio 5
} -returnCodes error -result {lat_study: ngspice reports 'Error: timestep too small'}

# ----------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------

proc rate_text {divides swing period {extra ""}} {
    return "Note: No compatibility mode selected!\ndivides = $divides\nout_swing_mv = $swing\nout_period_ps = $period\n$extra"
}

test rate-good {a divided rate} -body {
    dict get [char::rate_result [rate_text 1 300 250] 8e9 250] divides
} -result 1

test rate-period-inside {periods 1.99 % off pass on either side} -body {
    list [dict get [char::rate_result [rate_text 1 300 254.975] 8e9 250] divides] \
        [dict get [char::rate_result [rate_text 1 300 245.025] 8e9 250] divides]
} -result {1 1}

test rate-period-long {a period 2.01 % long fails} -body {
    char::rate_result [rate_text 1 300 255.025] 8e9 250
} -returnCodes error -result {char: divided at 8 GHz with an output period of 255.025 ps, not 250 ps}

test rate-period-short {a period 2.01 % short fails} -body {
    char::rate_result [rate_text 1 300 244.975] 8e9 250
} -returnCodes error -result {char: divided at 8 GHz with an output period of 244.975 ps, not 250 ps}

test rate-floor {a swing at the floor passes, 0.1 mV under fails} -body {
    set at [dict get [char::rate_result [rate_text 1 250 250] 8e9 250] divides]
    list $at [catch {char::rate_result [rate_text 1 249.9 250] 8e9 250} message] $message
} -result {1 1 {char: divided at 8 GHz with a swing of 249.9 mV, under 250 mV}}

test rate-not-divided {a rate that does not divide keeps any period and swing} -body {
    dict get [char::rate_result [rate_text 0 20 161.1] 8e9 250] divides
} -result 0

test rate-flag {a divides of 2 fails} -body {
    char::rate_result [rate_text 2 300 250] 8e9 250
} -returnCodes error -result {char: divides = 2.0 is neither 0 nor 1}

test rate-missing {no swing fails} -body {
    char::rate_result "divides = 1\nout_period_ps = 250\n" 8e9 250
} -returnCodes error -result {figures: missing figure out_swing_mv}

test rate-twice {two periods fail} -body {
    char::rate_result [rate_text 1 300 250 "out_period_ps = 250\n"] 8e9 250
} -returnCodes error -result {char: 2 values of out_period_ps, expected 1}

test rate-garbled {a garbled swing fails} -body {
    char::rate_result [rate_text 1 3OO 250] 8e9 250
} -returnCodes error -result {figures: line 3: no number in 'out_swing_mv = 3OO'}

test rate-extra {a cell's extra figures are required} -body {
    set good [char::rate_result [rate_text 1 1200 2000 "idd_ma = 0.05\ndriver_idd_ma = 0.01\n"] \
        1e9 1080 {idd_ma driver_idd_ma}]
    list [dict get $good idd_ma] [catch {char::rate_result [rate_text 1 1200 2000 "idd_ma = 0.05\n"] \
        1e9 1080 {idd_ma driver_idd_ma}} message] $message
} -result {0.05 1 {figures: missing figure driver_idd_ma}}

proc spec_text {args} {
    set lines [dict create swing_mv {320 410} voh_drop_mv 12 idd_ma 1.25 delay_ps {21 23} \
        divides_1ghz 1 divides_8ghz 0]
    foreach {name values} $args {
        if {$values eq "-"} {
            dict unset lines $name
        } else {
            dict set lines $name $values
        }
    }
    set text ""
    dict for {name values} $lines {
        foreach value $values {
            append text "$name = $value\n"
        }
    }
    return $text
}

test spec-good {every figure of the specification runs} -body {
    char::spec_result [spec_text]
} -result {swing_least 320.0 swing_largest 410.0 voh_drop 12.0 idd 1.25 delay 23.0 divides {divides_1ghz 1 divides_8ghz 0}}

test spec-orders {least, largest and greatest in either order} -body {
    set first [char::spec_result [spec_text swing_mv {320 410} voh_drop_mv {12 14} idd_ma {1.2 1.3} \
        delay_ps {21 23}]]
    set second [char::spec_result [spec_text swing_mv {410 320} voh_drop_mv {14 12} idd_ma {1.3 1.2} \
        delay_ps {23 21}]]
    list [expr {$first eq $second}] [dict get $first swing_least] [dict get $first voh_drop] \
        [dict get $first idd] [dict get $first delay]
} -result {1 320.0 14.0 1.3 23.0}

test spec-swing-count {three swings fail} -body {
    char::spec_result [spec_text swing_mv {320 410 400}]
} -returnCodes error -result {char: 3 values of swing_mv, expected 2}

test spec-missing {no delay fails} -body {
    char::spec_result [spec_text delay_ps -]
} -returnCodes error -result {figures: missing figure delay_ps}

test spec-no-divides {no divides_ figure fails} -body {
    char::spec_result [spec_text divides_1ghz - divides_8ghz -]
} -returnCodes error -result {char: no divides_ figure in the specification runs}

test spec-divides-garbled {a divides_ figure of 0.5 fails} -body {
    char::spec_result [spec_text divides_8ghz 0.5]
} -returnCodes error -result {char: divides_8ghz = 0.5 is neither 0 nor 1}

test spec-divides-twice {a divides_ figure twice fails} -body {
    char::spec_result [spec_text divides_1ghz {1 1}]
} -returnCodes error -result {char: 2 values of divides_1ghz, expected 1}

test sof-good {one positive frequency} -body {
    char::sof_result "sof_ghz = 2.5\n"
} -result 2.5

test sof-zero {a zero frequency fails} -body {
    char::sof_result "sof_ghz = 0\n"
} -returnCodes error -result {char: self-oscillation frequency 0.0 GHz is not positive}

test sof-missing {no frequency fails} -body {
    char::sof_result "Error: div2, no self-oscillation\n"
} -returnCodes error -result {lat_study: ngspice reports 'Error: div2, no self-oscillation'}

test sof-empty {an empty output fails} -body {
    char::sof_result ""
} -returnCodes error -result {figures: missing figure sof_ghz}

test sof-twice {two frequencies fail} -body {
    char::sof_result "sof_ghz = 2.5\nsof_ghz = 2.6\n"
} -returnCodes error -result {char: 2 values of sof_ghz, expected 1}

test sof-garbled {a garbled frequency fails} -body {
    char::sof_result "sof_ghz = 2.5e\n"
} -returnCodes error -result {figures: line 1: no number in 'sof_ghz = 2.5e'}

# ----------------------------------------------------------------------
# Deck, wrapper and cells
# ----------------------------------------------------------------------

test hooked-set {both hook lines set, the rest kept} -body {
    set text [char::hooked "* title\n.param char_rate = 0\n  .param char_mode=0\n.param x = 1\n" 8e9 1]
} -result "* title\n.param char_rate = 8e+09\n.param char_mode = 1\n.param x = 1\n"

test hooked-missing {a deck without the mode hook fails} -body {
    char::hooked "* title\n.param char_rate = 0\n" 8e9 1
} -returnCodes error -result {char: 0 hook lines '.param char_mode = ...' in the deck, expected 1}

test hooked-twice {a hook twice fails} -body {
    char::hooked "* title\n.param char_rate = 0\n.param char_mode = 0\n.param char_rate = 1\n" 8e9 1
} -returnCodes error -result {char: 2 hook lines '.param char_rate = ...' in the deck, expected 1}

test hooked-shared-line {hooks sharing a line fail} -body {
    char::hooked "* title\n.param char_rate = 0 char_mode = 0\n" 8e9 1
} -returnCodes error -result {char: 0 hook lines '.param char_rate = ...' in the deck, expected 1}

test wrapper-slow {models, supply and temperature of the slow corner, the deck's title dropped} -body {
    set settings [dict create cell cml_div2_x1 corner slow temp 125 \
        netlists [list [list file /x/a.cdl] [list kit sg13g2_buf_1]] \
        deck_text "* deck title\n.param char_rate = 0\n.param char_mode = 0\n"]
    set text [char::wrapper $settings 3e9 1]
    set lines [split $text \n]
    list [lindex $lines 0] [regexp -all -line {^\.lib \S+/cornerMOSlv\.lib mos_ss$} $text] \
        [regexp -all -line {^\.lib \S+/cornerRES\.lib res_wcs$} $text] \
        [regexp -all -line {^\.lib \S+/cornerCAP\.lib cap_wcs$} $text] \
        [regexp -all -line {^\.temp 125$} $text] [regexp -all -line {^\.param vdd = 1\.08$} $text] \
        [regexp -all -line {^\.include /x/a\.cdl$} $text] \
        [regexp -all -line {^\.subckt sg13g2_buf_1 X A VDD VSS$} $text] \
        [regexp -all -line {^\.param char_rate = 3e\+09$} $text] \
        [regexp -all {deck title} $text]
} -result {{* char.tcl cml_div2_x1, slow, 125 C, mode 1, rate 3e+09} 1 1 1 1 1 1 1 1 0}

test kit-subckt {a kit cell's subcircuit, to its .ends} -body {
    set lines [split [char::kit_subckt sg13g2_buf_1] \n]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{.subckt sg13g2_buf_1 X A VDD VSS} .ends 6}

test kit-subckt-unknown {a cell the kit lacks fails} -body {
    char::kit_subckt sg13g2_nocell_1
} -returnCodes error -match glob -result {char: no subcircuit sg13g2_nocell_1 in *sg13g2_stdcell.spice}

test area-kit {kit areas from the LEF SIZE} -body {
    list [format %.4f [char::area sg13g2_dfrbp_1]] [format %.4f [char::area sg13g2_buf_1]]
} -result {52.6176 7.2576}

test area-unknown {a kit cell the LEF lacks fails} -body {
    char::area sg13g2_nocell_1
} -returnCodes error -match glob -result {char: no SIZE of sg13g2_nocell_1 in *sg13g2_stdcell.lef}

test netlists-schematic {schematic netlists of the divider and of the kit divider} -body {
    list [lmap item [char::netlists cml_div2_x1 1] {
        list [lindex $item 0] [file tail [lindex $item 1]]
    }] [char::netlists kit_div2 1]
} -result {{{file cml_div2_x1.cdl} {file cml_buf_x1.cdl} {file cml_bias.cdl}} {{kit sg13g2_dfrbp_1} {kit sg13g2_buf_1}}}

# ----------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------

foreach {name arguments message} {
    unknown-cell   {cml_div3_x1 -corner slow -temp 125}
        {char: unknown cell 'cml_div3_x1', expected cml_div2_x1 or kit_div2}
    unknown-corner {kit_div2 -corner fast -temp 27}
        {char: unknown corner 'fast', expected typical or slow}
    no-corner      {kit_div2 -temp 27}
        {char: no -corner, expected typical or slow}
    temp-garbled   {kit_div2 -corner slow -temp hot}
        {char: -temp needs a temperature in C, got 'hot'}
    no-temp        {kit_div2 -corner slow}
        {char: no -temp}
    missing-value  {kit_div2 -corner slow -temp}
        {char: option -temp needs a value}
    unknown-option {kit_div2 -corner slow -temp 125 -rate 8e9}
        {char: unknown option '-rate', expected -corner, -temp, -j, -schematic, -deck, -start or -steps}
    jobs-zero      {kit_div2 -corner slow -temp 125 -j 0}
        {char: -j needs a positive count, got '0'}
    steps-zero     {kit_div2 -corner slow -temp 125 -steps 0}
        {char: -steps needs a count of 1 to 12, got '0'}
    start-negative {kit_div2 -corner slow -temp 125 -start -1e9}
        {char: -start needs a positive rate in Hz, got '-1e9'}
    two-cells      {kit_div2 cml_div2_x1 -corner slow -temp 125}
        {char: more than one cell, 'kit_div2' and 'cml_div2_x1'}
    no-deck        {kit_div2 -corner slow -temp 125 -deck /nonexistent/deck.sp}
        {char: no deck /nonexistent/deck.sp}
} {
    test options-$name "wrong options exit 1: $name" -body {
        script {*}$arguments
    } -result [list 1 $message]
}

# ----------------------------------------------------------------------
# Runs of the stub deck
# ----------------------------------------------------------------------

# Stub deck with edits, pattern and replacement pairs, in a scratch folder
proc stub_copy {args} {
    set text [read_text $::stub_deck]
    foreach {pattern replacement} $args {
        if {[regsub -all -line -- $pattern $text $replacement text] != 1} {
            error "char.test: pattern $pattern does not match the stub once"
        }
    }
    set folder [scratch]
    lappend ::scratch_folders $folder
    set path [file join $folder stub.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc stub_run {deck args} {
    script cml_div2_x1 -corner typical -temp 27 -schematic -deck $deck {*}$args
}

# Figure of the report: {value unit}
proc report_figure {output words} {
    if {![regexp -line "^  [string map {( \\( ) \\)} $words]\\s+(.*\\S)\\s+(\\S+)\$" $output -> value unit]} {
        return "no '$words'"
    }
    list $value $unit
}

test stub-run {the stub's band, SOF and figures through the whole script} -body {
    lassign [stub_run $stub_deck] code output
    set table [read_text [file join $root build char cml_div2_x1_typical_27_schematic.rst]]
    list $code [report_figure $output "Self-oscillation frequency"] \
        [report_figure $output "Lowest dividing input rate"] \
        [report_figure $output "Highest dividing input rate"] \
        [report_figure $output "Output swing, least"] \
        [regexp {started at 5 GHz \(twice the self-oscillation frequency\)} $output] \
        [regexp -line {^   Highest dividing input rate\s+6\.142\s+GHz$} $table] \
        [regexp -line {^- divides_1ghz: } $table]
} -result {0 {2.5 GHz} {1.503 GHz} {6.142 GHz} {320.0 mV} 1 1 1}

test stub-no-sof {no self-oscillation fails and names -start} -body {
    lassign [stub_run [stub_copy {^  echo "sof_ghz = \$&sof_ghz"$} ""]] code output
    list $code [regexp {missing figure sof_ghz, output of mode 2 in .*-start can state} $output]
} -result {1 1}

test stub-stated-start {-start replaces the SOF} -body {
    lassign [stub_run $stub_deck -start 3e9] code output
    list $code [regexp {started at 3 GHz \(stated with -start\)} $output] \
        [report_figure $output "Self-oscillation frequency"]
} -result {0 1 {no 'Self-oscillation frequency'}}

test stub-start-fails {a start outside the band exits 1} -body {
    stub_run [stub_copy {^\.param stub_sof   = 2\.5e9$} ".param stub_sof = 4e9"]
} -result {1 {char: the start rate 8 GHz does not divide}}

test stub-split {a split band exits 1} -body {
    stub_run [stub_copy {^\.param stub_low2  = 0$} ".param stub_low2 = 0.6e9" \
        {^\.param stub_high2 = 0$} ".param stub_high2 = 0.7e9"]
} -result {1 {char: split band, the band of 1.768 to 5 GHz and dividing apart from it at 0.625 GHz}}

test stub-garbled {a garbled divides exits 1 and keeps its run folder} -body {
    lassign [stub_run [stub_copy {^  echo "divides = \$&divides"$} {  echo "divides = yes"}]] code output
    set matched [regexp {^figures: line \d+: no number in 'divides = yes', output in (\S+)$} $output -> folder]
    set kept [file exists $folder]
    file delete -force $folder
    list $code $matched $kept
} -result {1 1 1}

test stub-grid-end {a band past the grid's lowest rate is a bound and a missed sweep} -body {
    lassign [stub_run [stub_copy {^\.param stub_low   = 1\.5e9$} ".param stub_low = 0.1e9"]] code output
    list $code [report_figure $output "Lowest dividing input rate"] \
        [regexp -line {^  - lowest dividing rate: the band reaches the grid's lowest rate, 0\.3125 GHz, so\
            the edge lies outside the grid$} $output]
} -result {0 {{at most 0.3125} GHz} 1}

test stub-static {a static divider from its stated start, currents at the start and the edge} -body {
    lassign [script kit_div2 -corner typical -temp 27 -schematic -deck \
        [stub_copy {^\.param stub_low   = 1\.5e9$} ".param stub_low = 0.5e9" \
        {^\.param stub_swing = 300$} ".param stub_swing = 1150"]] code output
    list $code [report_figure $output "Lowest dividing input rate"] \
        [report_figure $output "Highest dividing input rate"] \
        [report_figure $output "Supply current, divider at 1 GHz"] \
        [report_figure $output "Supply current, clock driver at 6.169 GHz"] \
        [report_figure $output "Area"] \
        [regexp {started at 1 GHz \(the cell's stated start, as a static divider} $output] \
        [regexp -line {^missed targets: none$} $output]
} -result {0 {{at most 1} GHz} {6.169 GHz} {0.0500 mA} {0.0617 mA} {59.88 um2} 1 1}

test stub-hook-missing {a deck without its hooks exits 1} -body {
    stub_run [stub_copy {^\.param char_mode = 0$} ""]
} -result {1 {char: 0 hook lines '.param char_mode = ...' in the deck, expected 1}}

# ----------------------------------------------------------------------
# Runs on the schematic with the kit's models
# ----------------------------------------------------------------------

set lat_study::runs [file join [scratch] runs]
set lat_study::jobs 2

proc settings_for {cell deck corner temp floor {currents {}}} {
    dict create cell $cell corner $corner temp $temp netlists [char::netlists $cell 1] \
        deck_text [read_text $deck] floor $floor currents $currents
}

# Deck text with edits, each pattern matching exactly once
proc edited {text args} {
    foreach {pattern replacement} $args {
        if {[regsub -all -line -- $pattern $text $replacement text] != 1} {
            error "char.test: pattern $pattern does not match the deck once"
        }
    }
    return $text
}

# Runs of a deck text that writes wave.txt, one batch of rates in one
# mode: the columns time, v(qp), v(qn) of each
proc wave_runs {settings rates mode} {
    set job_list [lmap rate $rates {list $rate [char::wrapper $settings $rate $mode]}]
    set results [lat_study::run_all $job_list]
    lmap rate $rates {
        lassign [dict get $results $rate] status output folder
        if {$status} {
            error "char.test: ngspice failed, output in $folder"
        }
        lat_study::refuse_errors $output
        set columns [lat_study::read_columns [file join $folder wave.txt] {v(qp) v(qn)}]
        file delete -force $folder
        set columns
    }
}

set wave_lines "\\0\n  set wr_singlescale\n  set wr_vecnames\n  wrdata wave.txt v(qp) v(qn)"

# Dynamic current of a CMOS divider and its driver follows the rate
test kit-deck {the kit divider divides at 1 and 2 GHz with currents in proportion} -body {
    set settings [settings_for kit_div2 $kit_deck typical 27 1080 {idd_ma driver_idd_ma}]
    set rates {1e9 2e9}
    set results [lmap output [char::run_rates $settings $rates] rate $rates {
        char::judge_run $settings $output $rate
    }]
    lassign $results one two
    list [lmap result $results {dict get $result divides}] \
        [expr {[dict get $one idd_ma] > 0 && [dict get $one driver_idd_ma] > 0}] \
        [expr {abs([dict get $two idd_ma] / [dict get $one idd_ma] / 2 - 1) < 0.1}] \
        [expr {abs([dict get $two driver_idd_ma] / [dict get $one driver_idd_ma] / 2 - 1) < 0.1}]
} -result {{1 1} 1 1 1}

test kit-deck-mode {the kit deck refuses the other modes} -body {
    set settings [settings_for kit_div2 $kit_deck typical 27 1080 {idd_ma driver_idd_ma}]
    catch {char::run_modes $settings 0 char::sof_result} message
    regexp {^char: ngspice failed on mode0 \(Error: kit_div2, only char_mode 1 with a positive char_rate is served\)} \
        $message
} -result 1

# The schematic divider, clocked from cml_buf_x1 held at its common mode,
# settles balanced and has no self-oscillation at either corner.  With
# both clock inputs held at VDD it oscillates, which serves to compare
# the frequency that char.tcl reads with a transient twice as long, its
# crossings counted here.
test sof-second-simulation {SOF against a transient twice as long within 2 %} -body {
    set held [list {^Xbuf AP AN CKP CKN VDDK VSS VBIAS cml_buf_x1$} \
        "Xbuf AP AN CKBP CKBN VDDK VSS VBIAS cml_buf_x1\nVhp CKP 0 {vdd}\nVhn CKN 0 {vdd}"]
    set settings [settings_for cml_div2_x1 $stand_deck slow 125 250]
    dict set settings deck_text [edited [dict get $settings deck_text] {*}$held]
    set long $settings
    dict set long deck_text [edited [dict get $settings deck_text] \
        {^\.param char_hold      = 16e-9$} ".param char_hold = 32e-9" \
        {^  tran \$&const.hold_step \$&const.hold 0 \$&const.hold_step$} $wave_lines]

    # both runs in one batch
    set results [lat_study::run_all [list [list char [char::wrapper $settings 0 2]] \
        [list long [char::wrapper $long 0 2]]]]
    lassign [dict get $results char] status output folder
    if {$status} {
        error "char.test: ngspice failed, output in $folder"
    }
    set sof [char::sof_result $output]
    lassign [dict get $results long] status output folder
    if {$status} {
        error "char.test: ngspice failed, output in $folder"
    }
    lat_study::refuse_errors $output
    lassign [lat_study::read_columns [file join $folder wave.txt] {v(qp) v(qn)}] times qp qn
    set crossings [lat_study::rising $times [lmap p $qp n $qn {expr {$p - $n}}]]
    set late [lmap crossing $crossings {if {$crossing >= 16e-9} {set crossing} else continue}]
    set second [expr {([llength $late] - 1) / ([lindex $late end] - [lindex $late 0]) / 1e9}]
    if {abs($sof / $second - 1) > $sof_limit} {
        return "char.tcl $sof GHz against $second GHz"
    }
    expr {[llength $late] >= 16}
} -result 1

# Highest dividing rate at the slow corner from 3 GHz on a short grid up,
# then a second simulation with three times finer steps and twice the
# settling: 5 % under the edge found must divide and 5 % over the first
# failing rate must not, as judged from the waveform here
test edge-second-simulation {the upper edge against a finer, longer simulation} -body {
    set settings [settings_for cml_div2_x1 $stand_deck slow 125 250]
    set search [char::search [list char::run_rates $settings] [list char::judge_run $settings] \
        3e9 0 2 $ratio 3]
    set edge [dict get $search edges upper]
    if {![dict get $edge found]} {
        return "no upper edge inside the grid: [dict get $search edges]"
    }
    dict set settings deck_text [edited [dict get $settings deck_text] \
        {^\.param char_settle    = 24$} ".param char_settle = 48" \
        {^\.param char_steps     = 100$} ".param char_steps = 300" \
        {^    tran \$&tmax \$&tstop 0 \$&tmax$} $wave_lines]
    set rates [list [expr {[dict get $edge inside] / $edge_margin}] \
        [expr {[dict get $edge outside] * $edge_margin}]]
    set verdicts [lmap rate $rates columns [wave_runs $settings $rates 1] {
        lassign $columns times qp qn
        dict get [lat_study::divides $times $qp $qn $rate] divides
    }]
    list [expr {[dict get $edge inside] > 4.242e9 && [dict get $edge outside] < 6e9}] $verdicts
} -result {1 {1 0}}

file delete -force [file dirname $lat_study::runs] {*}$scratch_folders

# A free run that settles is reported, and the run stops without a start
test stub-settled {a divider that does not self-oscillate prints its figures and misses, exits 1} -body {
    set deck [stub_copy {^  echo "sof_ghz = \$&sof_ghz"$} \
        {  echo "Error: cml_div2_x1 bench, free run does not oscillate, 3 mV of swing at the end"}]
    lassign [stub_run $deck] code output
    list $code [report_figure $output "Self-oscillation frequency"] \
        [report_figure $output "Output swing, least"] \
        [regexp {self-oscillation frequency: the divider does not oscillate} $output] \
        [regexp {range search: not run,[^\n]*-start can state a start} $output] \
        [regexp {Lowest dividing input rate} $output]
} -result {1 {none GHz} {320.0 mV} 1 1 0}

test stub-settled-start {a stated start searches a divider that does not self-oscillate} -body {
    set deck [stub_copy {^  echo "sof_ghz = \$&sof_ghz"$} \
        {  echo "Error: cml_div2_x1 bench, free run does not oscillate, 3 mV of swing at the end"}]
    lassign [stub_run $deck -start 4e9] code output
    lassign [report_figure $output "Highest dividing input rate"] edge unit
    # the stub divides up to 6.2 GHz, and five steps leave 1.09 percent
    list $code $unit [expr {$edge <= 6.2 && $edge > 6.2 / 1.0109}]
} -result {0 GHz 1}

test stub-settled-other-error {a second error line beside a settled free run fails} -body {
    set deck [stub_copy {^  echo "sof_ghz = \$&sof_ghz"$} \
        "  echo \"Error: cml_div2_x1 bench, free run does not oscillate\"\n  echo \"Error: other\""]
    lassign [stub_run $deck] code output
    list $code [regexp {output of mode 2} $output]
} -result {1 1}

test stub-settled-count {the deck's count of one failed measurement beside a settled free run} -body {
    set deck [stub_copy {^  echo "sof_ghz = \$&sof_ghz"$} \
        "  echo \"Error: cml_div2_x1 bench, free run does not oscillate\"\n  echo \"Error: cml_div2_x1 bench, 1 failed measurements, no figures printed\""]
    lassign [stub_run $deck] code output
    list $code [report_figure $output "Self-oscillation frequency"]
} -result {1 {none GHz}}

test stub-settled-two-counted {a count of two failed measurements fails the run} -body {
    set deck [stub_copy {^  echo "sof_ghz = \$&sof_ghz"$} \
        "  echo \"Error: cml_div2_x1 bench, free run does not oscillate\"\n  echo \"Error: cml_div2_x1 bench, 2 failed measurements, no figures printed\""]
    lassign [stub_run $deck] code output
    list $code [regexp {output of mode 2} $output]
} -result {1 1}

# Operating points that ngspice recovered
test recovered-gmin {a singular matrix that gmin stepping recovers is dropped} -body {
    char::recovered "a\nWarning: singular matrix:  check node x.n1\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nb"
} -result "a\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nb"

test recovered-failed {a singular matrix whose gmin stepping fails is kept} -body {
    set text "Warning: singular matrix:  check node x.n1\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed"
    catch {lat_study::refuse_errors [char::recovered $text]} message
    set message
} -result {lat_study: ngspice reports 'Warning: singular matrix:  check node x.n1'}

test recovered-alone {a singular matrix with no gmin stepping after it is kept} -body {
    string match {*singular*} [char::recovered "Warning: singular matrix:  check node x.n1\nswing_mv = 300"]
} -result 1

cleanupTests
