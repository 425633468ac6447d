# ----------------------------------------------------------------------
# char.tcl
# Divider characterisation and dividing-range search
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lat_study.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corner, model sections and supply, as the limits file gives them
    variable corners {
        typical {process tt mos mos_tt res res_typ cap cap_typ vdd 1.20}
        slow    {process ss mos mos_ss res res_wcs cap cap_wcs vdd 1.08}
    }

    # Cells.  cells are netlists that signoff extract writes (cdl/ or the
    # kit's netlist with -schematic), kit are subcircuits taken from the
    # kit's netlist as they are.  start is sof (twice the self-oscillation
    # frequency) or a rate in Hz.  grid gives the exponents k of the coarse
    # grid, start x ratio^k.  A divided rate needs an output swing of at
    # least floor_mv + floor_vdd x VDD.  currents are figures that each
    # mode 1 run must also print.
    variable cells {
        cml_div2_x1 {
            deck      bench/decks/cml_div2_x1.sp
            cells     {cml_div2_x1 cml_buf_x1 cml_bias}
            kit       {}
            start     sof
            grid      {-8 2}
            floor_mv  250
            floor_vdd 0
            spec      1
            currents  {}
            area      {cml_div2_x1}
        }
        kit_div2 {
            deck      bench/decks/kit_div2.sp
            cells     {sg13g2_dfrbp_1}
            kit       {sg13g2_buf_1}
            start     1e9
            grid      {0 8}
            floor_mv  0
            floor_vdd 0.9
            spec      0
            currents  {idd_ma driver_idd_ma}
            area      {sg13g2_dfrbp_1 sg13g2_buf_1}
        }
    }

    # Range search: grid ratio, bisection steps per edge and the period
    # tolerance of a divided rate
    variable ratio        [expr {sqrt(2.0)}]
    variable steps        5
    variable period_limit 0.02

    variable jobs 2
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# The deck with its two hook lines set, each of which must stand alone
# on its line exactly once
proc char::hooked {text rate mode} {
    foreach {name value} [list char_rate [format %.9g $rate] char_mode $mode] {
        set pattern "^\[ \t\]*\\.param\[ \t\]+$name\[ \t\]*=\[ \t\]*\\S+\[ \t\]*\$"
        set count [regsub -all -line -nocase $pattern $text ".param $name = $value" text]
        if {$count != 1} {
            error "char: $count hook lines '.param $name = ...' in the deck, expected 1"
        }
    }
    return $text
}

# Netlist of a subcircuit from the kit's standard cell netlist
proc char::kit_subckt {name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice \
        sg13g2_stdcell.spice]
    if {![file readable $path]} {
        error "char: no kit netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set begin [lsearch -regexp -nocase $lines "^\\.subckt\\s+$name\\s"]
    set length [lsearch -regexp -nocase [lrange $lines $begin end] {^\.ends\M}]
    if {$begin < 0 || $length < 0} {
        error "char: no subcircuit $name in $path"
    }
    join [lrange $lines $begin [expr {$begin + $length}]] \n
}

# Netlist files of a cell: extracted, or with -schematic the CDL of an
# own cell and the kit's netlist of a kit cell
proc char::netlists {cell schematic} {
    variable cells
    variable root
    set paths {}
    foreach name [dict get $cells $cell cells] {
        if {!$schematic} {
            set path [file join $root build extracted $name.spice]
        } elseif {[string match sg13g2_* $name]} {
            lappend paths [list kit $name]
            continue
        } else {
            set path [file join $root cdl $name.cdl]
        }
        if {![file readable $path]} {
            error "char: no netlist $path"
        }
        lappend paths [list file $path]
    }
    foreach name [dict get $cells $cell kit] {
        lappend paths [list kit $name]
    }
    return $paths
}

# Wrapper around the deck: title, models, temperature, supply and cells,
# then the deck without its own title line
proc char::wrapper {settings rate mode} {
    variable corners
    dict with settings {}
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corners $corner {}

    set text [format "* char.tcl %s, %s, %s C, mode %d, rate %.9g\n" $cell $corner $temp $mode $rate]
    append text ".lib [file join $models cornerMOSlv.lib] $mos\n"
    append text ".lib [file join $models cornerRES.lib] $res\n"
    append text ".lib [file join $models cornerCAP.lib] $cap\n"
    append text ".option seed=1\n"
    append text ".temp $temp\n"
    append text ".param vdd = $vdd\n"
    foreach netlist $netlists {
        lassign $netlist kind value
        if {$kind eq "file"} {
            append text ".include $value\n"
        } else {
            append text [kit_subckt $value] \n
        }
    }
    set body [string range $deck_text [expr {[string first \n $deck_text] + 1}] end]
    append text [hooked $body $rate $mode]
    return $text
}

# ----------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------

proc char::single {figures name} {
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "char: [llength $values] values of $name, expected 1"
    }
    lindex $values 0
}

proc char::flag {name value} {
    if {$value != 0 && $value != 1} {
        error "char: $name = $value is neither 0 nor 1"
    }
    expr {int($value)}
}

# Deck output without the operating points that ngspice recovered: a
# singular-matrix warning followed at once by dynamic gmin stepping that
# completed.  The extracted bias cell gives one such warning at its first
# operating point.  Any other singular matrix still fails the run.
proc char::recovered {text} {
    set lines [split $text \n]
    set kept {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^Warning: singular matrix:} $line]} {
            set next {}
            for {set j [expr {$i + 1}]} {$j < [llength $lines] && [llength $next] < 2} {incr j} {
                if {[string trim [lindex $lines $j]] ne ""} {
                    lappend next [string trim [lindex $lines $j]]
                }
            }
            if {$next eq {{Note: Starting dynamic gmin stepping} {Note: Dynamic gmin stepping completed}}} {
                continue
            }
        }
        lappend kept $line
    }
    join $kept \n
}

# One mode 1 run at rate in Hz: divides, swing in mV, period in ps and
# the extra figures.  A run that the deck calls divided must have twice
# the input period and the swing floor, or the deck's output is wrong.
proc char::rate_result {text rate floor {extra {}}} {
    variable period_limit
    lat_study::refuse_errors [recovered $text]
    set names [list divides out_swing_mv out_period_ps {*}$extra]
    set figures [figures::parse $text $names]
    set result [dict create rate $rate]
    foreach name $names {
        dict set result $name [single $figures $name]
    }
    dict set result divides [flag divides [dict get $result divides]]

    if {[dict get $result divides]} {
        set target [expr {2e12 / $rate}]
        set period [dict get $result out_period_ps]
        if {abs($period / $target - 1) > $period_limit} {
            error [format "char: divided at %.4g GHz with an output period of %g ps,\
                not %.4g ps" [expr {$rate / 1e9}] $period $target]
        }
        if {[dict get $result out_swing_mv] < $floor} {
            error [format "char: divided at %.4g GHz with a swing of %g mV, under %g mV" \
                [expr {$rate / 1e9}] [dict get $result out_swing_mv] $floor]
        }
    }
    return $result
}

# Self-oscillation frequency in GHz from a mode 2 run
proc char::sof_result {text} {
    # a free run that settles is a measured result: the deck says so in
    # one error line, with at most its count of one failed measurement
    set lines [regexp -all -line -inline {^Error:.*$} $text]
    set settled [lsearch -all -regexp $lines {free run does not oscillate}]
    set count [lsearch -all -regexp $lines { 1 failed measurements, no figures printed$}]
    if {[llength $settled] == 1 && [llength $lines] == 1 + [llength $count] && [llength $count] <= 1} {
        return none
    }
    lat_study::refuse_errors [recovered $text]
    set sof [single [figures::parse $text sof_ghz] sof_ghz]
    if {$sof <= 0} {
        error "char: self-oscillation frequency $sof GHz is not positive"
    }
    return $sof
}

# Specification runs: least and largest swing, greatest VOH drop, supply
# current and delay, and every divides_ figure
proc char::spec_result {text} {
    lat_study::refuse_errors [recovered $text]
    set figures [figures::parse $text {swing_mv voh_drop_mv idd_ma delay_ps}]
    set swings [dict get $figures swing_mv]
    if {[llength $swings] != 2} {
        error "char: [llength $swings] values of swing_mv, expected 2"
    }
    set result [dict create \
        swing_least   [tcl::mathfunc::min {*}$swings] \
        swing_largest [tcl::mathfunc::max {*}$swings] \
        voh_drop      [tcl::mathfunc::max {*}[dict get $figures voh_drop_mv]] \
        idd           [tcl::mathfunc::max {*}[dict get $figures idd_ma]] \
        delay         [tcl::mathfunc::max {*}[dict get $figures delay_ps]] \
        divides       {}]
    dict for {name values} $figures {
        if {[string match divides_* $name]} {
            dict set result divides $name [flag $name [single $figures $name]]
        }
    }
    if {[dict size [dict get $result divides]] == 0} {
        error "char: no divides_ figure in the specification runs"
    }
    return $result
}

# ----------------------------------------------------------------------
# Range search
# ----------------------------------------------------------------------

# runner takes a list of rates and returns the deck output of each, in
# the same order, and judge turns one output into a rate result.  The
# start must divide, the coarse grid start x ratio^k for k from low to
# high must show one band through the start, and each edge inside the
# grid is then bisected in steps, both edges in one batch.  order up or
# down is the order in which the grid goes to the runner.
proc char::search {runner judge start low high ratio steps {order up}} {
    set first [lindex [batch $runner $judge [list $start]] 0]
    set records [list $first]
    if {![dict get $first divides]} {
        error [format "char: the start rate %.4g GHz does not divide" [expr {$start / 1e9}]]
    }

    # coarse grid
    set points [dict create 0 1]
    set exponents {}
    for {set k $low} {$k <= $high} {incr k} {
        if {$k != 0} {
            lappend exponents $k
        }
    }
    if {$order eq "down"} {
        set exponents [lreverse $exponents]
    } elseif {$order ne "up"} {
        error "char: grid order '$order', expected up or down"
    }
    set rates [lmap k $exponents {expr {$start * pow($ratio, $k)}}]
    if {[llength $rates] > 0} {
        foreach k $exponents result [batch $runner $judge $rates] {
            lappend records $result
            dict set points $k [dict get $result divides]
        }
    }

    # one band through the start
    set bottom 0
    while {$bottom - 1 >= $low && [dict get $points [expr {$bottom - 1}]]} {
        incr bottom -1
    }
    set top 0
    while {$top + 1 <= $high && [dict get $points [expr {$top + 1}]]} {
        incr top
    }
    set apart {}
    foreach k [lsort -integer [dict keys $points]] {
        if {($k < $bottom || $k > $top) && [dict get $points $k]} {
            lappend apart [format %.4g [expr {$start * pow($ratio, $k) / 1e9}]]
        }
    }
    if {[llength $apart] > 0} {
        error [format "char: split band, the band of %.4g to %.4g GHz and dividing apart\
            from it at %s GHz" [expr {$start * pow($ratio, $bottom) / 1e9}] \
            [expr {$start * pow($ratio, $top) / 1e9}] [join $apart ", "]]
    }

    # edges: inside divides, outside does not
    set edges [dict create]
    foreach {side k outer limit} [list lower $bottom [expr {$bottom - 1}] $low \
            upper $top [expr {$top + 1}] $high] {
        set inside [expr {$start * pow($ratio, $k)}]
        if {$k == $limit} {
            dict set edges $side [dict create found 0 inside $inside outside ""]
        } else {
            dict set edges $side [dict create found 1 inside $inside \
                outside [expr {$start * pow($ratio, $outer)}]]
        }
    }

    # bisection, geometric
    set open [lmap side {lower upper} {
        if {[dict get $edges $side found]} {set side} else continue
    }]
    for {set step 0} {$step < $steps && [llength $open] > 0} {incr step} {
        set middles [lmap side $open {
            expr {sqrt([dict get $edges $side inside] * [dict get $edges $side outside])}
        }]
        foreach side $open middle $middles result [batch $runner $judge $middles] {
            lappend records $result
            if {[dict get $result divides]} {
                dict set edges $side inside $middle
            } else {
                dict set edges $side outside $middle
            }
        }
    }

    dict create start $start edges $edges \
        records [lsort -real -index 1 $records]
}

# Judged runs of a batch of rates, each led by its rate so that records
# sort on index 1
proc char::batch {runner judge rates} {
    set outputs [{*}$runner $rates]
    if {[llength $outputs] != [llength $rates]} {
        error "char: runner gave [llength $outputs] outputs, expected [llength $rates]"
    }
    lmap rate $rates output $outputs {
        dict merge [dict create rate $rate] [{*}$judge $output $rate]
    }
}

# Resolution of the bisection as a ratio of the bracket
proc char::resolution {ratio steps} {
    expr {pow($ratio, 1.0 / (1 << $steps))}
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Output of each job, the run folder removed.  A failed ngspice run
# keeps its folder and fails.
proc char::run_jobs {job_list} {
    set results [lat_study::run_all $job_list]
    set outputs {}
    foreach job $job_list {
        lassign [dict get $results [lindex $job 0]] status output folder
        if {$status} {
            set reason ""
            regexp -line -nocase {^.*\m(error|aborted)\M.*$} $output reason
            error "char: ngspice failed on [lindex $job 0] ([string trim $reason]), output in $folder"
        }
        lappend outputs [list $output $folder]
    }
    return $outputs
}

# Deck outputs of mode 1 runs, for search.  The folders stay until the
# outputs are judged.
proc char::run_rates {settings rates} {
    variable folders
    set job_list {}
    foreach rate $rates {
        lappend job_list [list [list rate $rate] [wrapper $settings $rate 1]]
    }
    set outputs {}
    foreach rate $rates pair [run_jobs $job_list] {
        lassign $pair output folder
        lappend outputs $output
        dict set folders [format %.9g $rate] $folder
    }
    return $outputs
}

# Judge of search with the cell's floor and figures.  A garbled output
# keeps its run folder.
proc char::judge_run {settings output rate} {
    variable folders
    set key [format %.9g $rate]
    set folder ""
    if {[info exists folders] && [dict exists $folders $key]} {
        set folder [dict get $folders $key]
        dict unset folders $key
    }
    if {[catch {rate_result $output $rate [dict get $settings floor] \
            [dict get $settings currents]} result]} {
        if {$folder ne ""} {
            error "$result, output in $folder"
        }
        error $result
    }
    if {$folder ne ""} {
        file delete -force $folder
    }
    return $result
}

# Runs of modes that take no rate, one batch, each output parsed by its
# parser; the results in the order of the modes.  A failed run names its
# mode.
proc char::run_modes {settings modes parsers} {
    set job_list [lmap mode $modes {list mode$mode [wrapper $settings 0 $mode]}]
    set results {}
    foreach pair [run_jobs $job_list] mode $modes parser $parsers {
        lassign $pair output folder
        if {[catch {{*}$parser $output} result]} {
            set message "$result, output of mode $mode in $folder"
            if {$mode == 2} {
                append message "; without a self-oscillation frequency the range search\
                    has no start, which -start can state"
            }
            error $message
        }
        file delete -force $folder
        lappend results $result
    }
    return $results
}

# ----------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------

# Width x height from the LEF SIZE of a cell, um2
proc char::area {name} {
    variable root
    if {[string match sg13g2_* $name]} {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef \
            sg13g2_stdcell.lef]
    } else {
        set path [file join $root lef $name.lef]
    }
    if {![file readable $path]} {
        error "char: no LEF $path for the area of $name"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set begin [lsearch -regexp [split $text \n] "^MACRO $name\\s*\$"]
    set lines [lrange [split $text \n] $begin end]
    set finish [lsearch -regexp $lines "^END $name\\s*\$"]
    set number {[0-9]+(?:\.[0-9]+)?}
    if {$begin < 0 || $finish < 0 || ![regexp -line "^\\s*SIZE ($number) BY ($number) ;" \
            [join [lrange $lines 0 $finish] \n] -> width height]} {
        error "char: no SIZE of $name in $path"
    }
    expr {$width * $height}
}

# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

proc char::characterise {settings} {
    variable cells
    variable ratio
    variable steps
    variable corners
    dict with settings {}
    set entry [dict get $cells $cell]
    set vdd [dict get $corners $corner vdd]
    dict set settings floor [expr {[dict get $entry floor_mv] + \
        1e3 * [dict get $entry floor_vdd] * $vdd}]
    dict set settings currents [dict get $entry currents]

    set result [dict create settings $settings misses {}]

    # specification runs and self-oscillation, one batch
    set modes {}
    set parsers {}
    set outcomes {}
    if {[dict get $entry spec]} {
        lappend modes 0
        lappend parsers char::spec_result
    }
    if {$start eq "" && [dict get $entry start] eq "sof"} {
        lappend modes 2
        lappend parsers char::sof_result
    }
    set outcomes [run_modes $settings $modes $parsers]
    foreach mode $modes outcome $outcomes {
        dict set result [expr {$mode == 0 ? "spec" : "sof"}] $outcome
    }
    if {[dict exists $result sof] && [dict get $result sof] eq "none"} {
        dict lappend result misses "self-oscillation frequency: the divider does not\
            oscillate with both clock inputs at the clock class's mid level"
    }
    if {[dict exists $result spec]} {
        dict for {name value} [dict get $result spec divides] {
            if {!$value} {
                dict lappend result misses "$name: the specification runs' rate does not divide"
            }
        }
    }
    if {$start eq "" && [dict exists $result sof] && [dict get $result sof] eq "none"} {
        dict lappend result misses "range search: not run, because it starts at twice the\
            self-oscillation frequency, which this divider lacks; -start can state a start"
        dict set result search {}
        dict set result grid {}
        dict set result start_from none
        dict set result area ""
        dict set result failed 1
        return $result
    }
    if {$start ne ""} {
        dict set result start_from stated
    } elseif {[dict get $entry start] eq "sof"} {
        dict set result start_from sof
        set start [expr {2e9 * [dict get $result sof]}]
    } else {
        dict set result start_from cell
        set start [dict get $entry start]
    }

    # range
    lassign [dict get $entry grid] low high
    set search [search [list char::run_rates $settings] [list char::judge_run $settings] \
        $start $low $high $ratio $steps]
    dict set result search $search
    dict set result grid [list $low $high $ratio $steps]
    foreach {side words limit} {lower lowest low upper highest high} {
        set edge [dict get $search edges $side]
        if {![dict get $edge found] && [set $limit] != 0} {
            dict lappend result misses [format "%s dividing rate: the band reaches the grid's\
                %s rate, %.4g GHz, so the edge lies outside the grid" $words \
                [expr {$side eq "lower" ? "lowest" : "highest"}] \
                [expr {[dict get $edge inside] / 1e9}]]
        }
    }

    # area
    set total 0.0
    foreach name [dict get $entry area] {
        if {[catch {area $name} value]} {
            dict lappend result misses "area: [regsub {^char: } $value {}]"
            set total ""
            break
        }
        dict set result areas $name $value
        set total [expr {$total + $value}]
    }
    dict set result area $total
    return $result
}

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

proc char::ghz {rate} {
    format %.4g [expr {$rate / 1e9}]
}

# Rows {figure value unit} of the datasheet table
proc char::rows {result} {
    set search [dict get $result search]
    set rows {}
    if {[dict exists $result spec]} {
        dict with result spec {}
        lappend rows [list "Output swing, least" [format %.1f $swing_least] mV]
        lappend rows [list "Output swing, largest" [format %.1f $swing_largest] mV]
        lappend rows [list "Output high below VDD" [format %.1f $voh_drop] mV]
        lappend rows [list "Supply current" [format %.3f $idd] mA]
        lappend rows [list "Delay at the differential zero" [format %.1f $delay] ps]
    }
    if {[dict exists $result sof]} {
        set sof [dict get $result sof]
        lappend rows [list "Self-oscillation frequency" \
            [expr {$sof eq "none" ? "none" : [format %.4g $sof]}] GHz]
    }
    if {$search eq ""} {
        return $rows
    }
    foreach {side words} {lower "Lowest dividing input rate" upper "Highest dividing input rate"} {
        set edge [dict get $search edges $side]
        set rate [ghz [dict get $edge inside]]
        if {[dict get $edge found]} {
            lappend rows [list $words $rate GHz]
        } elseif {$side eq "lower"} {
            lappend rows [list $words "at most $rate" GHz]
        } else {
            lappend rows [list $words "at least $rate" GHz]
        }
    }

    # supply currents of a cell whose rate runs print them
    set currents [dict get $result settings currents]
    if {[llength $currents] > 0} {
        set records [dict get $search records]
        set start [lsearch -exact -real -index 1 $records [dict get $search start]]
        set highest [lsearch -exact -real -index 1 $records \
            [dict get $search edges upper inside]]
        foreach index [lsort -unique -integer [list $start $highest]] {
            set record [lindex $records $index]
            foreach name $currents {
                lappend rows [list "[current_words $name] at [ghz [dict get $record rate]] GHz" \
                    [format %.4f [dict get $record $name]] mA]
            }
        }
    }
    if {[dict get $result area] ne ""} {
        lappend rows [list Area [format %.2f [dict get $result area]] um2]
    }
    return $rows
}

proc char::current_words {name} {
    switch -- $name {
        idd_ma        {return "Supply current, divider"}
        driver_idd_ma {return "Supply current, clock driver"}
        default       {return "Supply current $name"}
    }
}

proc char::command_line {settings} {
    dict with settings {}
    set words [list tclsh bench/char.tcl $cell -corner $corner -temp $temp]
    if {$schematic} {
        lappend words -schematic
    }
    if {$deck_option ne ""} {
        lappend words -deck $deck_option
    }
    if {$start_option ne ""} {
        lappend words -start $start_option
    }
    if {$steps_option ne ""} {
        lappend words -steps $steps_option
    }
    join $words
}

proc char::condition {settings} {
    variable corners
    dict with settings {}
    set process [dict get $corners $corner process]
    set vdd [dict get $corners $corner vdd]
    set source [expr {$schematic ? "schematic netlists" : "extracted netlists"}]
    format "%s corner (%s, %.2f V, %s C), %s" $corner $process $vdd $temp $source
}

proc char::search_words {result} {
    if {[dict get $result search] eq ""} {
        return "The range search did not run: it starts at twice the self-oscillation\
            frequency, and the divider has none."
    }
    lassign [dict get $result grid] low high ratio steps
    set start [dict get $result search start]
    switch -- [dict get $result start_from] {
        sof    {set from "twice the self-oscillation frequency"}
        stated {set from "stated with -start"}
        cell   {set from "the cell's stated start, as a static divider has no self-oscillation"}
    }
    format "The range search started at %s GHz (%s), ran a grid of %d rates from %s to\
        %s GHz in steps of %.4g, and bisected each edge found in %d steps, to %.2f %%." \
        [ghz $start] $from [expr {$high - $low + 1}] [ghz [expr {$start * pow($ratio, $low)}]] \
        [ghz [expr {$start * pow($ratio, $high)}]] $ratio $steps \
        [expr {100 * ([resolution $ratio $steps] - 1)}]
}

# reStructuredText table, generated
proc char::datasheet {result} {
    set settings [dict get $result settings]
    set rows [rows $result]
    set first [tcl::mathfunc::max 6 {*}[lmap row $rows {string length [lindex $row 0]}]]
    set second [tcl::mathfunc::max 5 {*}[lmap row $rows {string length [lindex $row 1]}]]
    set third [tcl::mathfunc::max 4 {*}[lmap row $rows {string length [lindex $row 2]}]]
    set rule [format "   %s  %s  %s" [string repeat = $first] [string repeat = $second] \
        [string repeat = $third]]

    set text ".. Written by bench/char.tcl, not edited by hand.\n\n"
    append text "The table below gives [dict get $settings cell] at the\
        [condition $settings], as made by ``[command_line $settings]``.\n\n"
    append text ".. table::\n\n"
    append text $rule\n
    append text [format "   %-*s  %-*s  %-*s" $first Figure $second Value $third Unit]\n
    append text $rule\n
    foreach row $rows {
        lassign $row figure value unit
        append text [string trimright [format "   %-*s  %-*s  %-*s" $first $figure $second $value \
            $third $unit]]\n
    }
    append text $rule\n\n
    append text [search_words $result]\n\n
    set misses [dict get $result misses]
    if {[llength $misses] == 0} {
        append text "Every sweep met its target.\n"
    } else {
        append text "The sweeps below missed their targets.\n\n"
        foreach miss $misses {
            append text "- $miss\n"
        }
    }
    return $text
}

proc char::report {result path} {
    set settings [dict get $result settings]
    puts "[dict get $settings cell], [condition $settings]"
    foreach row [rows $result] {
        lassign $row figure value unit
        puts [format "  %-40s %14s %s" $figure $value $unit]
    }
    puts ""
    puts [search_words $result]
    puts ""
    set records {}
    if {[dict get $result search] ne ""} {
        set records [dict get $result search records]
        puts [format "  %10s %8s %10s %11s" "rate GHz" divides "swing mV" "period ps"]
    }
    foreach record $records {
        puts [format "  %10s %8d %10.1f %11.1f" [ghz [dict get $record rate]] \
            [dict get $record divides] [dict get $record out_swing_mv] \
            [dict get $record out_period_ps]]
    }
    puts ""
    puts "datasheet table in $path"
    puts ""
    set misses [dict get $result misses]
    if {[llength $misses] == 0} {
        puts "missed targets: none"
    } else {
        puts "missed targets:"
        foreach miss $misses {
            puts "  - $miss"
        }
    }
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc char::options {arguments} {
    variable cells
    variable corners
    variable root
    variable jobs
    variable steps

    set settings [dict create cell "" corner "" temp "" schematic 0 deck_option "" \
        start_option "" steps_option ""]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string index $word 0] ne "-"} {
            if {[dict get $settings cell] ne ""} {
                error "char: more than one cell, '[dict get $settings cell]' and '$word'"
            }
            dict set settings cell $word
            continue
        }
        if {$word eq "-schematic"} {
            dict set settings schematic 1
            continue
        }
        if {$word ni {-corner -temp -j -deck -start -steps}} {
            error "char: unknown option '$word', expected -corner, -temp, -j, -schematic,\
                -deck, -start or -steps"
        }
        if {[llength $arguments] == 0} {
            error "char: option $word needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            -corner {dict set settings corner $value}
            -temp   {dict set settings temp $value}
            -deck   {dict set settings deck_option $value}
            -start  {dict set settings start_option $value}
            -steps  {dict set settings steps_option $value}
            -j {
                if {![string is integer -strict $value] || $value < 1} {
                    error "char: -j needs a positive count, got '$value'"
                }
                set jobs $value
            }
        }
    }

    # values
    set cell [dict get $settings cell]
    if {$cell eq ""} {
        error "char: usage: char.tcl CELL -corner typical|slow -temp T ?-j N? ?-schematic?\
            ?-deck PATH? ?-start RATE? ?-steps N?"
    }
    if {![dict exists $cells $cell]} {
        error "char: unknown cell '$cell', expected [join [dict keys $cells] { or }]"
    }
    set corner [dict get $settings corner]
    if {$corner eq ""} {
        error "char: no -corner, expected typical or slow"
    }
    if {![dict exists $corners $corner]} {
        error "char: unknown corner '$corner', expected typical or slow"
    }
    set temp [dict get $settings temp]
    if {$temp eq ""} {
        error "char: no -temp"
    }
    if {![regexp $figures::number $temp]} {
        error "char: -temp needs a temperature in C, got '$temp'"
    }
    set start [dict get $settings start_option]
    if {$start ne "" && (![regexp $figures::number $start] || $start <= 0)} {
        error "char: -start needs a positive rate in Hz, got '$start'"
    }
    dict set settings start $start
    set count [dict get $settings steps_option]
    if {$count ne ""} {
        if {![string is integer -strict $count] || $count < 1 || $count > 12} {
            error "char: -steps needs a count of 1 to 12, got '$count'"
        }
        set steps $count
    }

    # deck and netlists
    set deck [dict get $settings deck_option]
    if {$deck eq ""} {
        set deck [file join $root [dict get $cells $cell deck]]
    }
    if {![file readable $deck]} {
        error "char: no deck $deck"
    }
    set handle [open $deck]
    dict set settings deck_text [read $handle]
    close $handle
    hooked [dict get $settings deck_text] 1 1
    return $settings
}

# Netlists that signoff extract writes, made afresh
proc char::extract {cell} {
    variable cells
    variable root
    set names [dict get $cells $cell cells]
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/vulpine.toml {*}$names 2>@1} output]
    cd $here
    if {$status} {
        error "char: signoff extract failed:\n$output"
    }
}

proc char::main {arguments} {
    variable root
    if {[catch {
        set settings [options $arguments]
        if {![info exists ::env(PDK_ROOT)]} {
            error "char: PDK_ROOT is not set"
        }
        set cell [dict get $settings cell]
        if {![dict get $settings schematic]} {
            extract $cell
        }
        dict set settings netlists [netlists $cell [dict get $settings schematic]]

        set ::env(ROOT) $root
        set lat_study::jobs $char::jobs
        set lat_study::runs [file join $root build char runs]
        set result [characterise $settings]

        set name [format %s_%s_%s $cell [dict get $settings corner] [dict get $settings temp]]
        if {[dict get $settings schematic]} {
            append name _schematic
        }
        set path [file join $root build char $name.rst]
        file mkdir [file dirname $path]
        set handle [open $path w]
        puts -nonewline $handle [datasheet $result]
        close $handle
        report $result [file join build char $name.rst]
    } message]} {
        puts stderr $message
        exit 1
    }
    if {[dict exists $result failed]} {
        puts stderr "char: the range search has no start"
        exit 1
    }
}

if {[info script] eq $::argv0} {
    char::main $::argv
}
