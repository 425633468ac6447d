# ----------------------------------------------------------------------
# tail_meters.test
# Meter netlist, deck and picks of the clock driver's post script
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests common.tcl]
source [file join $root bench tail_meters.tcl]

set script      [file join $root bench tail_meters.tcl]
set cells       [file join $cases tail_meters_cells.spice]
set schematic   [file join $cases tail_meters_buf.cdl]
set bias        [file join $cases tail_meters_bias.cdl]
set run         [file join $cases tail_meters_run.sp]
set spec_deck   [file join $root bench decks cml_buf_x1.sp]
set cdl         [file join $root cdl cml_buf_x1.cdl]
set bias_cdl    [file join $root cdl cml_bias.cdl]

# The small netlist with one line changed
proc cells_variant {pattern replacement} {
    set text [read_text $::cells]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "tail_meters.test: '$pattern' not in the netlist"
    }
    return $text
}

proc check {text} {
    tail_meters::check_counts $text cells.spice [read_text $::schematic] $::schematic
}

# Meter deck output of eight points, each a dict of the fields, with one
# field changed where asked
proc point_line {condition state fields} {
    set line "point $condition $state"
    foreach name {vdd ap an iref t1 t2 s1p s1n yp yn} {
        append line " $name [dict get $fields $name]"
    }
    return $line
}

proc meter_output {{change {}}} {
    set lines {}
    foreach condition {0 1 2 3} {
        lassign [lindex $tail_meters::conditions $condition] swing drop
        foreach state {1 0} {
            set high [expr {1.2 - $drop}]
            set low [expr {$high - $swing}]
            if {$state} {
                lassign {1.0e-5 5.1e-4 3.0e-7 7.897e-4} s1p s1n yp yn
            } else {
                lassign {5.1e-4 1.0e-5 7.897e-4 3.0e-7} s1p s1n yp yn
            }
            set fields [dict create vdd 1.2 iref 1e-4 t1 5.2e-4 t2 7.9e-4 \
                ap [format %.6g [expr {$state ? $high : $low}]] an [format %.6g [expr {$state ? $low : $high}]] \
                s1p $s1p s1n $s1n yp $yp yn $yn]
            if {[dict exists $change "$condition $state"]} {
                set fields [dict merge $fields [dict get $change "$condition $state"]]
            }
            lappend lines "No. of Data Rows : 1" [point_line $condition $state $fields]
        }
    }
    join $lines \n
}

# The post script in a scratch folder holding the given files, its exit
# status, standard output and standard error
proc run_post {files} {
    set folder [scratch]
    dict for {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set status [catch {exec [info nameofexecutable] $::script $folder \
        > [file join $folder stdout] 2> [file join $folder stderr]}]
    set output [read_text [file join $folder stdout]]
    set errors [read_text [file join $folder stderr]]
    file delete -force $folder
    list $status $output [string trim $errors]
}

# ----------------------------------------------------------------------
# Instrumented netlist
# ----------------------------------------------------------------------

test counts-small {the small netlist has the small schematic's fingers} -body {
    set counts [check [read_text $cells]]
    lmap key [lsort [dict keys $counts]] {
        list $key [dict get $counts $key]
    }
} -result {{{S1N AP} 3} {{S1P AN} 3} {{T1 VBIAS} 2} {{T2 VBIAS} 3} {{YN S1P} 2} {{YP S1N} 2}}

test counts-cell {the cell's schematic has 10 and 16 tail fingers, 24 in each first and 10 in each second pair device} -body {
    set counts [tail_meters::expected_counts [read_text $cdl] $cdl]
    lmap key [lsort [dict keys $counts]] {
        list $key [dict get $counts $key]
    }
} -result {{{S1N AP} 24} {{S1P AN} 24} {{T1 VBIAS} 10} {{T2 VBIAS} 16} {{YN S1P} 10} {{YP S1N} 10}}

test ratios-cell {the cell's tails are 5 and 8 x IREF} -body {
    tail_meters::tail_ratios [read_text $cdl] [read_text $bias_cdl] $cdl $bias_cdl
} -result {T1 5.0 T2 8.0}

test ratios-small {the small schematic's tails are 2 and 3 x IREF} -body {
    tail_meters::tail_ratios [read_text $schematic] [read_text $bias] $schematic $bias
} -result {T1 2.0 T2 3.0}

test ratios-unlike-reference {a tail drawn unlike the reference fails} -body {
    set text [regsub -line {^(XT2\s.*\sl=)0\.5u} [read_text $cdl] {\10.3u}]
    tail_meters::tail_ratios $text [read_text $bias_cdl] $cdl $bias_cdl
} -returnCodes error -result {tail XT2 is not drawn like the reference XMREF}

test ratios-no-tail {a schematic without its first tail fails} -body {
    set text [regsub -line {^XT1 .*$} [read_text $cdl] ""]
    tail_meters::tail_ratios $text [read_text $bias_cdl] cml_buf_x1.cdl $bias_cdl
} -returnCodes error -result {no tail on T1 in cml_buf_x1 of cml_buf_x1.cdl}

test ratios-no-reference {a bias cell without its reference fails} -body {
    set text [regsub -line {^XMREF .*$} [read_text $bias_cdl] ""]
    tail_meters::tail_ratios [read_text $cdl] $text $cdl cml_bias.cdl
} -returnCodes error -result {0 reference devices with the gate on IREF in cml_bias of cml_bias.cdl}

# Each metered device and its meter, in both terminal orders, and nothing
# else of the netlist changed
test instrument-lines {each metered terminal moves behind its meter} -body {
    lassign [tail_meters::instrument [read_text $cells] cells.spice] text meters
    lmap line [regexp -all -line -inline {^.*meter_.*$} $text] {
        lrange $line 0 4
    }
} -result {{X0 t1__a_202_676t28 AP__label0xt1 meter_X0 VSS__label5xt79} {Vmeter_X0 s1n__a_296_676t2 meter_X0 0} {X1 meter_X1 AP__label0xt0 t1__a_202_676t27 VSS__label5xt82} {Vmeter_X1 s1n__a_296_676t4 meter_X1 0} {X2 meter_X2 AP T1 VSS} {Vmeter_X2 S1N meter_X2 0} {X3 t1__a_202_676t18 AN__label1xt1 meter_X3 VSS__label5xt75} {Vmeter_X3 s1p__a_296_1324t6 meter_X3 0} {X4 meter_X4 AN__label1xt1 t1__a_202_676t14 VSS__label5xt72} {Vmeter_X4 s1p__a_296_1324t5 meter_X4 0} {X5 meter_X5 AN T1 VSS} {Vmeter_X5 s1p meter_X5 0} {X6 VSS__label5xt35 VBIAS__label6xt0 meter_X6 VSS__label5xt34} {Vmeter_X6 t1__a_202_676t4 meter_X6 0} {X7 meter_X7 VBIAS VSS VSS} {Vmeter_X7 t1__a_202_676t5 meter_X7 0} {X8 VSS__label5xt49 VBIAS__label6xt0 meter_X8 VSS__label5xt48} {Vmeter_X8 t2__a_3078_716t13 meter_X8 0} {X9 meter_X9 vbias__label6xt0 VSS__label5xt39 VSS__label5xt38} {Vmeter_X9 t2__a_3078_716t12 meter_X9 0} {X10 meter_X10 VBIAS VSS VSS} {Vmeter_X10 T2 meter_X10 0} {X11 meter_X11 s1p__a_296_1324t13 t2__a_3078_716t5 VSS__label5xt10} {Vmeter_X11 YN__label3xt3 meter_X11 0} {X12 t2__a_3078_716t6 s1p__a_296_1324t13 meter_X12 VSS__label5xt11} {Vmeter_X12 YN__label3xt4 meter_X12 0} {X13 t2__a_3078_716t3 s1n__a_296_676t13 meter_X13 VSS__label5xt5} {Vmeter_X13 YP__label2xt4 meter_X13 0} {X14 meter_X14 S1N T2 VSS} {Vmeter_X14 YP meter_X14 0}}

test instrument-groups {each meter is in the group of its net} -body {
    lindex [tail_meters::instrument [read_text $cells] cells.spice] 1
} -result {{S1N Vmeter_X0} {S1N Vmeter_X1} {S1N Vmeter_X2} {S1P Vmeter_X3} {S1P Vmeter_X4} {S1P Vmeter_X5} {T1 Vmeter_X6} {T1 Vmeter_X7} {T2 Vmeter_X8} {T2 Vmeter_X9} {T2 Vmeter_X10} {YN Vmeter_X11} {YN Vmeter_X12} {YP Vmeter_X13} {YP Vmeter_X14}}

test instrument-rest {the bias cell, loads and parasitics are unchanged} -body {
    lassign [tail_meters::instrument [read_text $cells] cells.spice] text
    set plain [lsearch -all -inline -not [tail_meters::logical_lines [read_text $cells]] {X[0-9]* * sg13_lv_nmos *}]
    set kept [lsearch -all -inline -not [split $text \n] {*meter_*}]
    list [expr {[lsearch -all -inline -not $kept {X[0-9]* * sg13_lv_nmos *}] eq $plain}] \
        [llength [regexp -all -line -inline {^X[01] .*sg13_lv_nmos} $text]]
} -result {1 4}

test instrument-cell {the cell's netlist gets one meter for each device line} -body {
    lindex [tail_meters::instrument [read_text $cdl] $cdl] 1
} -result {{S1N Vmeter_XM1P} {S1P Vmeter_XM1N} {T1 Vmeter_XT1} {YN Vmeter_XM2P} {YP Vmeter_XM2N} {T2 Vmeter_XT2}}

test instrument-taken-node {a meter node that is already a net fails} -body {
    tail_meters::instrument [cells_variant {^C0 .*$} {C0 meter_X3 VSS 1f}] cells.spice
} -returnCodes error -result {node meter_X3 of the meter on X3 is already a net of cml_buf_x1}

# ----------------------------------------------------------------------
# Counts, just past the schematic's
# ----------------------------------------------------------------------

test count-missing {one first-pair finger missing fails} -body {
    check [cells_variant {^X1 s1n.*$} {}]
} -returnCodes error -result {meters of cells.spice unlike the schematic: S1N with gate AP has 2 fingers, the schematic 3}

test count-extra {one tail finger too many fails} -body {
    check [cells_variant {^(X7 .*)$} "\\1\nX99 t1__a_202_676t6 VBIAS VSS VSS sg13_lv_nmos w=1u l=0.26u"]
} -returnCodes error -result {meters of cells.spice unlike the schematic: T1 with gate VBIAS has 3 fingers, the schematic 2}

test count-multiplier {a multiplier counts its fingers} -body {
    check [cells_variant {^(X12 .*)$} {\1 m=2}]
} -returnCodes error -result {meters of cells.spice unlike the schematic: YN with gate S1P has 3 fingers, the schematic 2}

test count-swapped-gates {a second pair with its gates swapped fails} -body {
    check [string map {{X13 t2__a_3078_716t3 s1n__a_296_676t13} {X13 t2__a_3078_716t3 s1p__a_296_1324t13}} [read_text $cells]]
} -returnCodes error -result {meters of cells.spice unlike the schematic: YP with gate S1N has 1 fingers, the schematic 2; YP with gate S1P has 1 fingers, the schematic 0}

test count-no-tails {a netlist without its tails fails} -body {
    check [regsub -all -line {^X(6|7|8|9|10) .*$} [read_text $cells] ""]
} -returnCodes error -result {meters of cells.spice unlike the schematic: T1 with gate VBIAS has 0 fingers, the schematic 2; T2 with gate VBIAS has 0 fingers, the schematic 3}

test tail-off-net {a tail with no terminal on T1 or T2 fails} -body {
    check [cells_variant {^X7 t1__a_202_676t5 } {X7 net_7 }]
} -returnCodes error -result {X7 with its gate on VBIAS has 0 terminals on T1 or T2}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

test no-subckt {a netlist without cml_buf_x1 fails} -body {
    check [regsub {\.subckt cml_buf_x1 } [read_text $cells] {.subckt cml_buf_x2 }]
} -returnCodes error -result {no .subckt cml_buf_x1 in cells.spice}

test no-ends {a netlist that stops inside cml_buf_x1 fails} -body {
    check [regsub {\.ends cml_buf_x1} [read_text $cells] {}]
} -returnCodes error -result {no .ends of cml_buf_x1 in cells.spice}

test garbled-nodes {a device line with three nodes fails} -body {
    check [cells_variant {^X13 t2__a_3078_716t3 } {X13 }]
} -returnCodes error -result {garbled device line 'X13 s1n__a_296_676t13 YP__label2xt4 VSS__label5xt5 sg13_lv_nmos w=3u l=0.13u', sg13_lv_nmos with 3 nodes}

test garbled-order {a node after the parameters fails} -body {
    check [cells_variant {^X14 YP S1N T2 VSS sg13_lv_nmos w=3u l=0.13u$} {X14 YP S1N T2 sg13_lv_nmos w=3u l=0.13u VSS}]
} -returnCodes error -result {garbled device line 'X14 YP S1N T2 sg13_lv_nmos w=3u l=0.13u VSS'}

test garbled-multiplier {a multiplier that is no whole number fails} -body {
    check [cells_variant {^(X5 .*)$} {\1 m=1.5}]
} -returnCodes error -result {garbled device line 'X5 s1p AN T1 VSS sg13_lv_nmos w=2u l=0.13u m=1.5', multiplier '1.5'}

test garbled-line {a line that is no element fails} -body {
    check [cells_variant {^(C0 .*)$} {\1
0.5 YP VSS}]
} -returnCodes error -result {garbled line '0.5 YP VSS' in cml_buf_x1 of cells.spice}

test no-file {a missing file fails} -body {
    tail_meters::read_text [file join $cases no_such_cells.spice]
} -returnCodes error -result "no file [file join $cases no_such_cells.spice]"

test script-no-cells {the script fails on a folder without cells.spice, printing no figures} -body {
    lassign [run_post {}] status output errors
    list $status $output [regexp {^Error: tail_meters: no file .*cells\.spice$} $errors]
} -result {1 {} 1}

test script-no-subckt {the script fails on a netlist without cml_buf_x1, printing no figures} -body {
    set text [regsub {\.subckt cml_buf_x1 .*\.ends cml_buf_x1} [read_text $cells] ""]
    lassign [run_post [dict create cells.spice $text run.sp [read_text $run]]] status output errors
    list $status $output [regexp {^Error: tail_meters: no \.subckt cml_buf_x1 in .*cells\.spice$} $errors]
} -result {1 {} 1}

test script-garbled {the script fails on a garbled device line, printing no figures} -body {
    set text [regsub -line {^(X5 s1p AN T1) VSS } [read_text $cells] {\1 }]
    lassign [run_post [dict create cells.spice $text run.sp [read_text $run]]] status output errors
    list $status $output $errors
} -result {1 {} {Error: tail_meters: garbled device line 'X5 s1p AN T1 sg13_lv_nmos w=2u l=0.13u', sg13_lv_nmos with 3 nodes}}

test script-small-cells {the script fails on the small netlist, whose counts are not the cell's} -body {
    lassign [run_post [dict create cells.spice [read_text $cells] run.sp [read_text $run]]] status output errors
    list $status $output [regexp {^Error: tail_meters: meters of .*cells\.spice unlike the schematic: S1N with gate AP has 3 fingers, the schematic 24;} $errors]
} -result {1 {} 1}

# ----------------------------------------------------------------------
# Meter deck
# ----------------------------------------------------------------------

test deck-header {the meter deck keeps the run's lines and includes the meters} -body {
    set meters [lindex [tail_meters::instrument [read_text $cells] cells.spice] 1]
    set deck [tail_meters::meter_deck [read_text $run] $meters]
    set head [lrange [split $deck \n] 0 [expr {[lsearch [split $deck \n] .control] - 1}]]
    set want [string map {{.include cells.spice} {.include meters.spice}} [read_text $run]]
    set want [lrange [tail_meters::logical_lines $want] 0 [expr {[lsearch [tail_meters::logical_lines $want] .control] - 1}]]
    list [expr {[string trimright [join $head \n]] eq [string trimright [join $want \n]]}] \
        [regexp -line {^\.include cells\.spice} $deck] [regexp -line {swing_mv} $deck] \
        [lindex [split [string trimright $deck] \n] end]
} -result {1 0 0 .end}

test deck-control {the meter deck sums each group at every condition and state} -body {
    set meters [lindex [tail_meters::instrument [read_text $cells] cells.spice] 1]
    set deck [tail_meters::meter_deck [read_text $run] $meters]
    list [regexp -all -line {^\s*let meter_t2 = meter_t2 \+ i\(v\.xdut\.vmeter_x(8|9|10)\)$} $deck] \
        [regexp -all -line {^\s*let meter_yp = meter_yp \+ i\(v\.xdut\.vmeter_x1[34]\)$} $deck] \
        [regexp -all -line {^\s*op$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^compose meter_swings values 0.5 0.5 0.9 0.9$} $deck] \
        [regexp -line {^compose meter_drops  values 0 0.06 0 0.06$} $deck] \
        [regexp -line {^\s*foreach state 1 0$} $deck]
} -result {3 2 1 1 1 1 1}

test deck-no-include {a run deck without cells.spice fails} -body {
    tail_meters::meter_deck [string map {{.include cells.spice} {}} [read_text $run]] {}
} -returnCodes error -result {0 lines .include cells.spice in run.sp}

test deck-no-parameter {a run deck without aphigh fails} -body {
    tail_meters::meter_deck [regsub -line {^\.param aphigh .*$} [read_text $run] ""] {}
} -returnCodes error -result {no .param aphigh in run.sp}

test deck-two-cells {a run deck with two driver instances fails} -body {
    tail_meters::meter_deck [regsub -line {^(Xbias .*)$} [read_text $run] "\\1\nXdut2 AP AN Y2P Y2N VDD VSS VBIAS cml_buf_x1"] {}
} -returnCodes error -result {2 instances of cml_buf_x1 in the deck}

test deck-open-control {a run deck whose control block never ends fails} -body {
    tail_meters::meter_deck [string map {.endc {}} [read_text $run]] {}
} -returnCodes error -result {a .control block without .endc in run.sp}

# The spec bench's first four runs must be the operating points metered here
test deck-conditions {the spec bench runs the same data conditions} -body {
    set text [read_text $spec_deck]
    regexp -line {^compose dswings\s+values\s+(.*)$} $text -> swings
    regexp -line {^compose ddrops\s+values\s+(.*)$} $text -> drops
    set pairs [lmap swing [lrange $swings 0 3] drop [lrange $drops 0 3] {list $swing $drop}]
    list [expr {$pairs eq $tail_meters::conditions}] \
        [regexp -line {^\.param dsw\s} $text] [regexp -line {^\.param ddrop\s} $text] \
        [regexp -line {^\.param aphigh\s} $text] [regexp -line {^Viref\s} $text]
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------

test points-eight {eight points in order are read} -body {
    lmap point [tail_meters::points [meter_output]] {
        list [dict get $point condition] [dict get $point state] [dict get $point s1n]
    }
} -result {{0 1 0.00051} {0 0 1e-5} {1 1 0.00051} {1 0 1e-5} {2 1 0.00051} {2 0 1e-5} {3 1 0.00051} {3 0 1e-5}}

test points-missing {a missing point fails} -body {
    tail_meters::points [regsub -line {^point 2 0 .*$} [meter_output] ""]
} -returnCodes error -result {operating points 0 1, 0 0, 1 1, 1 0, 2 1, 3 1, 3 0 printed, expected 0 1, 0 0, 1 1, 1 0, 2 1, 2 0, 3 1, 3 0}

test points-garbled {a point without a number fails} -body {
    tail_meters::points [meter_output {{1 0} {t2 7.9e-4x}}]
} -returnCodes error -result {no number for t2 in 'point 1 0 vdd 1.2 ap 0.64 an 1.14 iref 1e-4 t1 5.2e-4 t2 7.9e-4x s1p 5.1e-4 s1n 1.0e-5 yp 7.897e-4 yn 3.0e-7'}

test points-short {a point without its last group fails} -body {
    tail_meters::points [regsub -line {^(point 3 1 .*) yn \S+$} [meter_output] {\1}]
} -returnCodes error -result {garbled 'point 3 1 vdd 1.2 ap 1.14 an 0.24 iref 1e-4 t1 5.2e-4 t2 7.9e-4 s1p 1.0e-5 s1n 5.1e-4 yp 3.0e-7'}

test points-error {an ngspice error fails} -body {
    tail_meters::points "[meter_output]\nError: RHS \"meter_t1 + i(v.xdut.vmeter_x18)\" invalid"
} -returnCodes error -result {ngspice: Error: RHS "meter_t1 + i(v.xdut.vmeter_x18)" invalid}

test points-aborted {an aborted analysis fails} -body {
    tail_meters::points "[meter_output]\nop simulation(s) aborted"
} -returnCodes error -result {ngspice: op simulation(s) aborted}

# 5.2e-4 against 2 x 1e-4 is +160 percent, 7.9e-4 against 3 x 1e-4 +163.3
test point-figures {tails against their ratios, shares of the on and off sides} -body {
    set ratios {T1 2.0 T2 3.0}
    lmap point [lrange [tail_meters::points [meter_output]] 2 3] {
        dict map {name value} [tail_meters::point_figures $point $ratios] {
            expr {[string is double $value] ? [format %.5g $value] : $value}
        }
    }
} -result {{condition 1 side ap tail1 160 tail2 163.33 share 98.077 off 0.037975} {condition 1 side an tail1 160 tail2 163.33 share 98.077 off 0.037975}}

test point-sense {the share follows the input state} -body {
    set ratios {T1 2.0 T2 3.0}
    set output [meter_output {{1 1} {s1p 5.1e-4 s1n 1.0e-5 yp 7.897e-4 yn 3.0e-7}}]
    set point [lindex [tail_meters::points $output] 2]
    set figures [tail_meters::point_figures $point $ratios]
    list [format %.4g [dict get $figures share]] [format %.4g [dict get $figures off]]
} -result {1.923 99.96}

test point-balance {a tail unlike its pair's sum fails} -body {
    set point [lindex [tail_meters::points [meter_output {{0 1} {t1 5.3e-4}}]] 0]
    tail_meters::point_figures $point {T1 2.0 T2 3.0}
} -returnCodes error -result {condition 0 with ap high: T1 carries 0.00053 A and its pair 0.00052 A}

test point-inputs {inputs that are not the condition's fail} -body {
    set point [lindex [tail_meters::points [meter_output {{1 0} {ap 0.95}}]] 3]
    tail_meters::point_figures $point {T1 2.0 T2 3.0}
} -returnCodes error -result {condition 1 with an high: inputs at 0.95 and 1.14 V, the condition's are 0.64 and 1.14 V}

test point-no-reference {a point without reference current fails} -body {
    set point [lindex [tail_meters::points [meter_output {{2 1} {iref 0}}]] 4]
    tail_meters::point_figures $point {T1 2.0 T2 3.0}
} -returnCodes error -result {condition 2 with ap high: iref is 0.0 A}

# ----------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------

test larger-order {the signed value of larger magnitude in either order} -body {
    list [tail_meters::larger {1.0 -8.0 3.0}] [tail_meters::larger {-3.0 8.0 1.0}] \
        [tail_meters::larger {7.5 -2.0}] [tail_meters::larger {-2.0 7.5}] [tail_meters::larger {2.0 -2.0}]
} -result {-8.0 8.0 7.5 7.5 2.0}

test least-order {the least share in either order} -body {
    list [tail_meters::least {98.5 97.2}] [tail_meters::least {97.2 98.5}]
} -result {97.2 97.2}

test greatest-order {the greatest off share in either order} -body {
    list [tail_meters::greatest {0.03 0.05}] [tail_meters::greatest {0.05 0.03}]
} -result {0.05 0.05}

# Point figures of four conditions in two states, with one value of each
# kind moved where asked
proc results {changes} {
    set results {}
    foreach condition {0 1 2 3} {
        foreach side {ap an} {
            set result [dict create condition $condition side $side tail1 1.0 tail2 -0.5 share 99.0 off 0.04]
            if {[dict exists $changes "$condition $side"]} {
                set result [dict merge $result [dict get $changes "$condition $side"]]
            }
            lappend results $result
        }
    }
    return $results
}

test figures-first-tail {the first tail's negative error wins over the second's positive} -body {
    tail_meters::figures [results {{0 ap} {tail1 -6.0} {3 an} {tail1 4.0 tail2 5.5}}]
} -result {tail_error_pct -6.0 tail1_error_pct -6.0 tail2_error_pct 5.5 first_tail_share_pct 99.0 off_share_pct 0.04}

test figures-second-tail {the second tail's negative error wins over the first's positive} -body {
    tail_meters::figures [results {{0 an} {tail1 4.0} {3 ap} {tail2 -6.0} {2 an} {tail2 5.5}}]
} -result {tail_error_pct -6.0 tail1_error_pct 4.0 tail2_error_pct -6.0 first_tail_share_pct 99.0 off_share_pct 0.04}

test figures-floor-ap {shares at the floor only, least and greatest with AP high} -body {
    tail_meters::figures [results {{1 ap} {share 97.0 off 0.06} {1 an} {share 98.0 off 0.05} {0 ap} {share 90.0 off 0.2}}]
} -result {tail_error_pct 1.0 tail1_error_pct 1.0 tail2_error_pct -0.5 first_tail_share_pct 97.0 off_share_pct 0.06}

test figures-floor-an {shares at the floor only, least and greatest with AN high} -body {
    tail_meters::figures [results {{1 an} {share 97.0 off 0.06} {1 ap} {share 98.0 off 0.05} {3 an} {share 90.0 off 0.2}}]
} -result {tail_error_pct 1.0 tail1_error_pct 1.0 tail2_error_pct -0.5 first_tail_share_pct 97.0 off_share_pct 0.06}

cleanupTests
