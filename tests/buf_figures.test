# ----------------------------------------------------------------------
# buf_figures.test
# Post script's tail errors and shares against direct meters
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]
source [file join $root bench tail_meters.tcl]

set cdl           [file join $root cdl cml_buf_x1.cdl]
set bias_cdl      [file join $root cdl cml_bias.cdl]
set spec_deck     [file join $root bench decks cml_buf_x1.sp]
set currents_deck [file join $cases buf_x1_currents.sp]
set post_script   [file join $root bench tail_meters.tcl]

set direct {tail1_direct_pct tail2_direct_pct share_direct_pct off_direct_pct}
set metered {tail_error_pct tail1_error_pct tail2_error_pct first_tail_share_pct off_share_pct}
set deck_names {swing_mv voh_drop_mv idd_ma delay_rise_ps delay_fall_ps
    swing8_floor_mv high8_floor_drop_mv low8_floor_mv cross8_floor_drop_mv
    swing8_top_mv high8_top_drop_mv low8_top_mv cross8_top_drop_mv}

# Typical corner
set corner {mos mos_tt res res_typ vdd 1.2 temp 27}

# Limits in percentage points.  The post script and the direct meters
# read the same drain currents at the same operating points, so they agree
# to the printed digits (1e-4 points) at this corner.  A swapped sign of
# the smallest error here (the second tail, about +8.1 %) misses by 16
# points, a factor of 2 on either tail current by more than 50, and the
# off side's share read as the on side's by more than 90.
set tail_limit  0.5
set share_limit 0.5

# The second stage's off device carries about 0.05 percent of its tail
# here, so a limit in points would pass a factor of 2.  It is held to 5
# percent of its metered value instead.
set off_limit 0.05

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# A 0 V source in series with each metered drain, T1 to T1M for XT1
proc instrument {text} {
    foreach device {XT1 XT2 XM1P XM1N XM2P XM2N} {
        set source V[string range $device 1 end]
        set pattern "^$device\\s+(\\S+)(\\s.*)$"
        set count [regsub -line $pattern $text "$device \\1M\\2\n$source \\1 \\1M 0" text]
        if {$count != 1} {
            error "buf_figures: $count lines of $device in the cell"
        }
    }
    return $text
}

# One instance parameter of a device line, as a number
proc device_param {text device name {default ""}} {
    set lines [regexp -all -line -inline "^$device\\s.*\$" $text]
    if {[llength $lines] != 1} {
        error "buf_figures: [llength $lines] lines of $device in the netlist"
    }
    if {![regexp "\\s$name=(\\S+)" [lindex $lines 0] -> value]} {
        if {$default ne ""} {
            return $default
        }
        error "buf_figures: no $name on $device"
    }
    tail_meters::spice_number $value
}

# Tails in units of IREF.  Each tail must have the reference device's
# width and length, so that only its multiplier sets the ratio.
proc cdl_sizes {text bias_text} {
    set width  [device_param $bias_text XMREF w]
    set length [device_param $bias_text XMREF l]
    set reference [device_param $bias_text XMREF m 1]
    foreach tail {XT1 XT2} {
        if {[device_param $text $tail w] != $width || [device_param $text $tail l] != $length} {
            error "buf_figures: $tail is not drawn like the reference XMREF"
        }
    }
    dict create \
        tail1_n [expr {[device_param $text XT1 m 1] / $reference}] \
        tail2_n [expr {[device_param $text XT2 m 1] / $reference}]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Wrapper deck run in batch with the kit's models
# The deck's own title line is dropped, because only the wrapper's first
# line is the title.  The kit's .spiceinit loads the OSDI models, so
# ngspice starts in the run folder.
proc run_deck {text cell corner {params {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    file copy [file join $models .spiceinit] $folder

    set handle [open [file join $folder cell.sp] w]
    puts $handle [read_text $::bias_cdl]
    puts -nonewline $handle $cell
    close $handle

    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set handle [open [file join $folder wrapper.sp] w]
    puts $handle "* buf_figures wrapper"
    puts $handle ".param vdd = [dict get $corner vdd]"
    dict for {name value} $params {
        puts $handle ".param $name = $value"
    }
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".lib [file join $models models cornerMOSlv.lib] [dict get $corner mos]"
    puts $handle ".lib [file join $models models cornerRES.lib] [dict get $corner res]"
    puts $handle ".include cell.sp"
    puts -nonewline $handle $body
    close $handle

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    catch {exec ngspice -b wrapper.sp 2>@1} output
    cd $here
    file delete -force $folder
    return $output
}

# Run folder as signoff lays it out, made from the schematic: run.sp with
# the corner's lines, the include of cells.spice and the deck's body, and
# the kit's .spiceinit
proc run_folder {cells corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    file copy [file join $models .spiceinit] $folder

    set handle [open [file join $folder cells.spice] w]
    puts -nonewline $handle $cells
    close $handle

    set text [read_text $::spec_deck]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set handle [open [file join $folder run.sp] w]
    puts $handle "* run at [dict get $corner mos], [dict get $corner vdd] V, [dict get $corner temp] C"
    puts $handle ".lib [file join $models models cornerMOSlv.lib] [dict get $corner mos]"
    puts $handle ".lib [file join $models models cornerRES.lib] [dict get $corner res]"
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".param vdd=[dict get $corner vdd]"
    puts $handle ".include cells.spice"
    puts -nonewline $handle $body
    close $handle
    return $folder
}

# The post script on a run folder as signoff starts it, from the project's
# root without signoff's .spiceinit: exit status, output and errors
proc run_post {folder} {
    set here [pwd]
    cd $::root
    set saved [array get ::env SPICE_USERINIT_DIR]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $::post_script \
        > [file join $folder post.log] 2> [file join $folder post.err]}]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    cd $here
    list $status [read_text [file join $folder post.log]] [read_text [file join $folder post.err]]
}

# Deck, then post script, in one run folder as signoff runs them
proc bench_run {cells} {
    set folder [run_folder $cells $::corner]
    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    catch {exec ngspice -b run.sp > run.log 2>@1}
    cd $here
    set deck [read_text [file join $folder run.log]]
    lassign [run_post $folder] status output errors
    file delete -force $folder
    dict create deck $deck status $status post $output errors $errors
}

# One run of each variant, kept for the tests that read it.  The direct
# meters judge the tails against the cell's own sizes.
proc deck_output {key} {
    global outputs cdl bias_cdl currents_deck corner
    if {[info exists outputs($key)]} {
        return $outputs($key)
    }
    set plain [read_text $cdl]
    set tails [cdl_sizes $plain [read_text $bias_cdl]]
    set currents [read_text $currents_deck]
    switch -- $key {
        bench {
            set output [bench_run "[read_text $bias_cdl]\n$plain"]
        }
        direct {
            set output [run_deck $currents [instrument $plain] $corner $tails]
        }
        plain {
            set output [run_deck $currents $plain $corner $tails]
        }
    }
    set outputs($key) $output
    return $output
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# The post script's operating points, in printed order: condition, input
# state, tail errors and shares
proc post_states {output} {
    set states {}
    foreach line [split $output \n] {
        if {![string match "meters: *" $line]} {
            continue
        }
        if {![regexp {^meters: condition (\d) (a[pn]) high, tail1 (\S+) %, tail2 (\S+) %, first tail share (\S+) %, off share (\S+) %$} \
                $line -> condition state tail1 tail2 share off]} {
            error "buf_figures: garbled '$line'"
        }
        foreach value [list $tail1 $tail2 $share $off] {
            if {![regexp $figures::number $value]} {
                error "buf_figures: garbled condition $condition, '$value'"
            }
        }
        lappend states [dict create condition $condition state $state \
            tail1 $tail1 tail2 $tail2 share $share off $off]
    }
    if {[llength $states] != 8} {
        error "buf_figures: [llength $states] operating points in the post script's output"
    }
    return $states
}

proc absolute_miss {name value reference limit} {
    if {abs($value - $reference) > $limit} {
        return "$name $value against $reference, more than $limit"
    }
    return ""
}

proc relative_miss {name value reference limit} {
    if {abs($value - $reference) > $limit * abs($reference)} {
        return "$name $value against $reference, more than $limit of it"
    }
    return ""
}

# The larger magnitude keeps its sign, the earlier wins a tie
proc worst {values} {
    set result 0
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc misses {args} {
    lsearch -all -inline -not -exact $args ""
}

# Printed figures against the meters: the worst tails over every operating
# point, the least first share and the greatest off share at condition 1,
# the floor of the data class
proc figure_check {post direct} {
    global tail_limit share_limit off_limit
    set printed [figures::parse $post $::metered]
    set metered [figures::parse $direct $::direct]
    set tail1 [worst [dict get $metered tail1_direct_pct]]
    set tail2 [worst [dict get $metered tail2_direct_pct]]
    set tail [worst [list $tail1 $tail2]]
    set share [tcl::mathfunc::min {*}[lrange [dict get $metered share_direct_pct] 2 3]]
    set off [tcl::mathfunc::max {*}[lrange [dict get $metered off_direct_pct] 2 3]]
    misses \
        [absolute_miss tail1_error_pct [dict get $printed tail1_error_pct] $tail1 $tail_limit] \
        [absolute_miss tail2_error_pct [dict get $printed tail2_error_pct] $tail2 $tail_limit] \
        [absolute_miss tail_error_pct [dict get $printed tail_error_pct] $tail $tail_limit] \
        [absolute_miss first_tail_share_pct [dict get $printed first_tail_share_pct] $share $share_limit] \
        [relative_miss off_share_pct [dict get $printed off_share_pct] $off $off_limit]
}

# Each operating point of the post script against the direct meters
proc state_check {post direct} {
    global tail_limit share_limit off_limit
    set metered [figures::parse $direct $::direct]
    set result {}
    set index 0
    foreach point [post_states $post] {
        set where "condition [dict get $point condition] [dict get $point state]"
        foreach {name limit kind} [list tail1 $tail_limit absolute tail2 $tail_limit absolute \
                share $share_limit absolute off $off_limit relative] {
            set reference [lindex [dict get $metered ${name}_direct_pct] $index]
            set result [concat $result [misses [${kind}_miss "$where $name" [dict get $point $name] $reference $limit]]]
        }
        incr index
    }
    return $result
}

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

test sizes-cell {the cell's tails are 5 and 8 x IREF, as the post script reads them} -body {
    set sizes [cdl_sizes [read_text $cdl] [read_text $bias_cdl]]
    list [dict map {name value} $sizes {format %.4g $value}] \
        [expr {[dict values $sizes] eq [dict values [tail_meters::tail_ratios [read_text $cdl] [read_text $bias_cdl] $cdl $bias_cdl]]}]
} -result {{tail1_n 5 tail2_n 8} 1}

test sizes-unlike-reference {a tail drawn unlike the reference fails} -body {
    set text [regsub -line {^(XT2\s.*\sl=)0\.5u} [read_text $cdl] {\10.3u}]
    cdl_sizes $text [read_text $bias_cdl]
} -returnCodes error -result {buf_figures: XT2 is not drawn like the reference XMREF}

test sizes-no-tail {a cell without XT2 has no sizes} -body {
    cdl_sizes [regsub -line {^XT2 .*$} [read_text $cdl] ""] [read_text $bias_cdl]
} -returnCodes error -result {buf_figures: 0 lines of XT2 in the netlist}

# ----------------------------------------------------------------------
# Against the meters
# ----------------------------------------------------------------------

test deck-figures {the deck on the schematic prints its own figures and none of the post script's} -body {
    set figures [figures::parse [dict get [deck_output bench] deck] $deck_names]
    lmap name $metered {
        dict exists $figures $name
    }
} -result {0 0 0 0 0}

test post-status {the post script passes on the schematic, with no errors} -body {
    list [dict get [deck_output bench] status] [dict get [deck_output bench] errors]
} -result {0 {}}

test conditions {the post script's operating points are the spec bench's} -body {
    lmap point [post_states [dict get [deck_output bench] post]] {
        list [dict get $point condition] [dict get $point state]
    }
} -result {{0 ap} {0 an} {1 ap} {1 an} {2 ap} {2 an} {3 ap} {3 an}}

test figures-27c {the post script's tail errors and shares against the direct meters} -body {
    figure_check [dict get [deck_output bench] post] [deck_output direct]
} -result {}

test states-27c {every operating point against the direct meters} -body {
    state_check [dict get [deck_output bench] post] [deck_output direct]
} -result {}

test no-sources {a cell without the meters fails the comparison} -body {
    set output [deck_output plain]
    list [regexp -line {^Error: buf_x1_currents, no sources} $output] \
        [catch {figure_check [dict get [deck_output bench] post] $output} message] $message
} -result {1 1 {figures: missing figure tail1_direct_pct}}

# The post script stops at the counts, so no simulation runs
test post-no-tails {a run folder whose driver has no tails prints no figures} -body {
    set cells [regsub -all -line {^XT[12] .*$} "[read_text $bias_cdl]\n[read_text $cdl]" ""]
    set folder [run_folder $cells $corner]
    lassign [run_post $folder] status output errors
    file delete -force $folder
    list $status $output [regexp {^Error: tail_meters: meters of \S+cells\.spice unlike the schematic: T1 with gate VBIAS has 0 fingers, the schematic 10; T2 with gate VBIAS has 0 fingers, the schematic 16\n$} $errors] \
        [catch {figures::parse $output $metered} message] $message
} -result {1 {} 1 1 {figures: missing figure tail_error_pct}}

# ----------------------------------------------------------------------
# Limits and inputs
# ----------------------------------------------------------------------

test tail-limit {just past 0.5 points either way misses, just within passes} -body {
    list [absolute_miss tail 7.49 7.0 0.5] [absolute_miss tail 7.51 7.0 0.5] \
        [absolute_miss tail 6.51 7.0 0.5] [absolute_miss tail 6.49 7.0 0.5]
} -result {{} {tail 7.51 against 7.0, more than 0.5} {} {tail 6.49 against 7.0, more than 0.5}}

test off-limit {just past 5 percent of the metered off share either way misses} -body {
    list [relative_miss off 0.0524 0.05 0.05] [relative_miss off 0.0526 0.05 0.05] \
        [relative_miss off 0.0476 0.05 0.05] [relative_miss off 0.0474 0.05 0.05] \
        [relative_miss off 0.1 0.05 0.05]
} -result {{} {off 0.0526 against 0.05, more than 0.05 of it} {} {off 0.0474 against 0.05, more than 0.05 of it} {off 0.1 against 0.05, more than 0.05 of it}}

test swapped-sign {the second tail's error with its sign swapped misses} -body {
    absolute_miss tail2 -1.7 1.7 $tail_limit
} -result {tail2 -1.7 against 1.7, more than 0.5}

test swapped-share {the off side's share as the bench's misses} -body {
    absolute_miss share 1.44 98.56 $share_limit
} -result {share 1.44 against 98.56, more than 0.5}

test worst-order {the worst tail keeps its sign in either order} -body {
    list [worst {1.0 -8.0 3.0}] [worst {-3.0 8.0 1.0}] [worst {2.0 -2.0}]
} -result {-8.0 8.0 2.0}

test no-operating-points {post script output without its operating points fails} -body {
    post_states "tail_error_pct = 1.2"
} -returnCodes error -result {buf_figures: 0 operating points in the post script's output}

test garbled-state {a garbled tail error fails} -body {
    post_states "meters: condition 1 ap high, tail1 1.2x %, tail2 2 %, first tail share 3 %, off share 4 %"
} -returnCodes error -result {buf_figures: garbled condition 1, '1.2x'}

test short-state {a state line without its off share fails} -body {
    post_states "meters: condition 1 ap high, tail1 1.2 %, tail2 2 %, first tail share 3 %"
} -returnCodes error -result {buf_figures: garbled 'meters: condition 1 ap high, tail1 1.2 %, tail2 2 %, first tail share 3 %'}

test no-tail-device {a cell without XT2 is not instrumented} -body {
    instrument [regsub -line {^XT2 .*$} [read_text $cdl] ""]
} -returnCodes error -result {buf_figures: 0 lines of XT2 in the cell}

test instrumented-lines {each metered drain moves behind its source} -body {
    lmap line [regexp -all -line -inline {^(?:XT|VT|XM|VM).*$} [instrument [read_text $cdl]]] {
        lrange $line 0 3
    }
} -result {{XM1P S1NM AP T1} {VM1P S1N S1NM 0} {XM1N S1PM AN T1} {VM1N S1P S1PM 0} {XT1 T1M VBIAS VSS} {VT1 T1 T1M 0} {XM2P YNM S1P T2} {VM2P YN YNM 0} {XM2N YPM S1N T2} {VM2N YP YPM 0} {XT2 T2M VBIAS VSS} {VT2 T2 T2M 0}}

cleanupTests
