# ----------------------------------------------------------------------
# lat_bench.test
# Latch benches run on a behavioural stub
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]

set spec_deck     [file join $root bench decks cml_lat_x1.sp]
set headroom_deck [file join $root bench decks cml_lat_x1_headroom.sp]
set stub          [file join $cases lat_x1_stub.sp]

set latch {swing_mv voh_drop_mv hold_voh_drop_mv idd_ma ck_off_share_pct ck_density_ma_um}
set headroom {}
foreach suffix {_tr _hold _tr_worst _hold_worst} {
    if {[string match _tr* $suffix]} {
        set on {ckp dp}
    } else {
        set on {ckn qn}
    }
    foreach name {ckp ckn dp dn qp qn lp ln} {
        lappend headroom vds_${name}_mv$suffix
    }
    foreach name $on {
        lappend headroom vgs_${name}_mv$suffix
    }
    foreach name [list {*}$on lp ln] {
        lappend headroom sat_${name}_mv$suffix
    }
}

# Both benches hold replicas of the cell's devices, so they run with the
# kit's models at the typical corner, 27 C
set kit_corner {mos mos_tt res res_typ temp 27}

proc kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "lat_bench: PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice
}

# Model lines of the wrapper, with the kit's .spiceinit copied to the
# folder for the OSDI models
proc kit_lines {folder} {
    set models [kit_models]
    file copy [file join $models .spiceinit] $folder
    set lines ".temp [dict get $::kit_corner temp]\n"
    append lines ".lib [file join $models models cornerMOSlv.lib] [dict get $::kit_corner mos]\n"
    append lines ".lib [file join $models models cornerRES.lib] [dict get $::kit_corner res]\n"
    return $lines
}

# Wrapper deck run in batch in a scratch folder
# The bench keeps {vdd}, so the wrapper gives it as a parameter.  The
# deck's own title line is dropped, because only the wrapper's first line
# is the title.  ROOT is the folder where the spec deck reads the clock
# width from cdl/cml_lat_x1.cdl, the repository's root as under signoff.
proc run_bench {deck stub order side hold ripple {root ""}} {
    if {$root eq ""} {
        set root $::root
    }
    set folder [scratch]
    set text [read_text $deck]
    set body [string range $text [expr {[string first \n $text] + 1}] end]

    set wrapper [file join $folder wrapper.sp]
    set handle [open $wrapper w]
    puts $handle "* lat_bench wrapper"
    puts $handle ".param vdd = 1.2"
    puts $handle ".param stub_order = $order stub_side = $side stub_hold = $hold stub_ripple = $ripple"
    puts -nonewline $handle [kit_lines $folder]
    if {$stub ne ""} {
        puts $handle ".include $stub"
    }
    puts -nonewline $handle $body
    close $handle

    set saved [array get ::env ROOT]
    set ::env(ROOT) $root
    set saved_kit [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $wrapper 2>@1} output
    cd $here
    unset ::env(ROOT) ::env(PDK)
    array set ::env $saved
    array set ::env $saved_kit
    file delete -force $folder
    return $output
}

# The headroom bench on the stub
proc run_headroom {deck stub hold ripple} {
    run_bench $deck $stub 1 1 $hold $ripple
}

# One run of each variant, kept for the tests that read it
proc bench_output {key deck stub order side hold ripple} {
    global outputs
    if {![info exists outputs($key)]} {
        set outputs($key) [run_bench $deck $stub $order $side $hold $ripple]
    }
    return $outputs($key)
}

proc close_to {value expected {relative 2e-5}} {
    expr {abs($value - $expected) <= $relative * abs($expected) + 1e-9}
}

# Figures against expected values, a list of mismatches
proc compare {figures expected} {
    set misses {}
    dict for {name values} $expected {
        set printed [dict get $figures $name]
        if {[llength $printed] != [llength $values]} {
            lappend misses "$name printed $printed"
            continue
        }
        foreach value $printed want $values {
            if {![close_to $value $want]} {
                lappend misses "$name $value not $want"
            }
        }
    }
    return $misses
}

# ----------------------------------------------------------------------
# Expected stub figures
# ----------------------------------------------------------------------

# Clock device width from the schematic, as the spec deck reads it
set ck_width_um [clock_width [read_text [file join $root cdl cml_lat_x1.cdl]]]

# Stub weights of runs 0 to 4 with stub_order 1, reversed with -1
set weights {15.0 11.25 7.5 3.75 0.0}

# Stub drops in mV of the high and the low output in hold against data,
# weight q, extra 1 where the side output is high
proc hold_drops {q extra} {
    list [expr {30 + 2 * $q + 0.5 * $extra}] [expr {290 + 3 * $q}]
}

# Current in A of one output load at each stub drop in hold against data,
# as a dict keyed by the drop in mV to three places.  XLP and XRP are
# copied from the schematic with their nets mapped, QP to the drop's own
# node, VDD to a 1.2 V rail and VSS to ground, and one op reads them all.
proc load_currents {} {
    global load_cache
    if {[info exists load_cache]} {
        return $load_cache
    }
    set text [read_text [file join $::root cdl cml_lat_x1.cdl]]
    set drops {}
    foreach q $::weights {
        foreach extra {0 1} {
            lappend drops {*}[hold_drops $q $extra]
        }
    }
    set drops [lsort -real -unique $drops]

    set folder [scratch]
    set handle [open [file join $folder loads.sp] w]
    puts $handle "* lat_bench loads"
    puts -nonewline $handle [kit_lines $folder]
    puts $handle "Vrail rail 0 1.2"
    set index 0
    foreach drop $drops {
        foreach device {XLP XRP} {
            if {![regexp -line "^$device\\s.*\$" $text line]} {
                close $handle
                file delete -force $folder
                error "load_currents: no $device in the cell"
            }
            set nets [dict create QP out$index VDD rail VSS 0]
            set fields [list $device$index]
            foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[dict exists $nets $field]} {
                    set field [dict get $nets $field]
                }
                lappend fields $field
            }
            puts $handle [join $fields]
        }
        puts $handle "Vout$index rail out$index [expr {$drop / 1e3}]"
        incr index
    }
    puts $handle ".control\nset num_threads=1\nop"
    for {set index 0} {$index < [llength $drops]} {incr index} {
        puts $handle "let value = -1\nlet value = -i(vout$index)"
        puts $handle "if value > 0\n  echo \"i$index = \$&value\"\nend"
    }
    puts $handle ".endc\n.end"
    close $handle

    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    catch {exec ngspice -b loads.sp 2>@1} output
    cd $here
    unset ::env(PDK)
    array set ::env $saved
    file delete -force $folder

    set names {}
    for {set index 0} {$index < [llength $drops]} {incr index} {
        lappend names i$index
    }
    set figures [figures::parse $output $names]
    set load_cache [dict create]
    set index 0
    foreach drop $drops {
        dict set load_cache [format %.3f $drop] [lindex [dict get $figures i$index] 0]
        incr index
    }
    return $load_cache
}

# Off share of a stub hold state against data from the load currents
proc hold_share {q extra} {
    lassign [hold_drops $q $extra] high low
    set currents [load_currents]
    set high [dict get $currents [format %.3f $high]]
    set low  [dict get $currents [format %.3f $low]]
    expr {$high / ($high + $low)}
}

# On clock device current in mA, hold against data, weight q
proc on_current {q extra} {
    set idd [expr {0.805 + 0.01 * $q + 0.002 * $extra}]
    expr {$idd * (1 - [hold_share $q $extra])}
}

# Stub weight of a run's input levels, as the stub's header gives it
proc stub_weight {ckswing ckdrop dswing ddrop order} {
    set run [expr {-0.625 + 7.5 * $ckswing + 50.0 * $ckdrop - 2.5 * $dswing - 68.75 * $ddrop}]
    expr {7.5 + $order * (7.5 - 3.75 * $run)}
}

# Worst values over runs are at weight 15 in either order, and run 0,
# which gives the density, has weight 15 early and 0 late.  Swing
# 259.5 + q is least at weight 0, and 300 + 4q greatest at weight 15.
# The off share is the greatest over every hold against data.
proc spec_expected {q_run0 {ck_width_um ""}} {
    if {$ck_width_um eq ""} {
        set ck_width_um $::ck_width_um
    }
    set share 0.0
    foreach q $::weights {
        foreach extra {0 1} {
            set share [expr {max($share, [hold_share $q $extra])}]
        }
    }
    set density [expr {max([on_current $q_run0 1], [on_current $q_run0 0]) / $ck_width_um}]
    dict create \
        swing_mv         {259.5 360.0} \
        voh_drop_mv      25.5 \
        hold_voh_drop_mv 60.5 \
        idd_ma           0.957 \
        ck_off_share_pct [expr {100 * $share}] \
        ck_density_ma_um $density
}

# Width, length and model of a device of the schematic
proc cdl_device {text name} {
    if {![regexp -line "^$name\\s.*\$" $text line]} {
        error "cdl_device: no $name in the cell"
    }
    if {![regexp {\s(sg13_lv_[np]mos)\s} $line -> model] || \
            ![regexp {\sw=([0-9.]+)u(\s|$)} $line -> width] || \
            ![regexp {\sl=([0-9.]+)u(\s|$)} $line -> length]} {
        error "cdl_device: no model, width or length in '$line'"
    }
    list $model $width $length
}

# Saturation voltages in V of lone devices at the kit corner, one per
# {name device d g s b} with the terminal voltages in V
proc vdss_of {devices} {
    set text [read_text [file join $::root cdl cml_lat_x1.cdl]]
    set folder [scratch]
    set handle [open [file join $folder replicas.sp] w]
    puts $handle "* lat_bench replicas"
    puts -nonewline $handle [kit_lines $folder]
    foreach entry $devices {
        lassign $entry name device d g s b
        lassign [cdl_device $text $device] model width length
        puts $handle "X$name ${name}d ${name}g ${name}s ${name}b $model w=${width}u l=${length}u"
        foreach terminal {d g s b} {
            puts $handle "V$name$terminal $name$terminal 0 [set $terminal]"
        }
    }
    puts $handle ".control\nset num_threads=1\nop"
    foreach entry $devices {
        lassign $entry name device
        set model [lindex [cdl_device $text $device] 0]
        puts $handle "let value = -1\nlet value = @n.x$name.n$model\[vdss\]"
        puts $handle "if value > 0\n  echo \"$name = \$&value\"\nend"
    }
    puts $handle ".endc\n.end"
    close $handle

    set saved [array get ::env PDK]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    catch {exec ngspice -b replicas.sp 2>@1} output
    cd $here
    unset ::env(PDK)
    array set ::env $saved
    file delete -force $folder
    figures::parse $output [lmap entry $devices {lindex $entry 0}]
}

# Headroom figures of the early stub at VDD 1.2 V, SD = 0.2 CKP and
# SQ = 0.2 CKN.  The saturation margins are left as replicas to read,
# {figure vds_mv device d g s b}.
proc headroom_case {q ckhigh dhigh suffix} {
    set vdd 1200.0
    set cklow   [expr {$ckhigh - 650.0}]
    set qp_tr   [expr {$vdd - 10 - $q - 0.5}]
    set qn_tr   [expr {$vdd - 310 - 5 * $q}]
    set qp_hold [expr {$vdd - 30 - 2 * $q - 0.5}]
    set qn_hold [expr {$vdd - 290 - 3 * $q}]
    set sd_tr   [expr {0.2 * $ckhigh}]
    set sq_tr   [expr {0.2 * $cklow}]
    set sd_hold $sq_tr
    set sq_hold $sd_tr

    set result [dict create]
    set replicas {}
    foreach state {tr hold} {
        set qp [set qp_$state]
        set qn [set qn_$state]
        set sd [set sd_$state]
        set sq [set sq_$state]
        dict set result vds_ckp_mv_$state$suffix $sd
        dict set result vds_ckn_mv_$state$suffix $sq
        dict set result vds_dp_mv_$state$suffix  [expr {$qn - $sd}]
        dict set result vds_dn_mv_$state$suffix  [expr {$qp - $sd}]
        dict set result vds_qp_mv_$state$suffix  [expr {$qp - $sq}]
        dict set result vds_qn_mv_$state$suffix  [expr {$qn - $sq}]
        dict set result vds_lp_mv_$state$suffix  [expr {$vdd - $qp}]
        dict set result vds_ln_mv_$state$suffix  [expr {$vdd - $qn}]
        if {$state eq "tr"} {
            dict set result vgs_ckp_mv_$state$suffix $ckhigh
            dict set result vgs_dp_mv_$state$suffix  [expr {$dhigh - $sd}]
            lappend replicas \
                [list sat_ckp_mv_$state$suffix $sd XMCKP $sd $ckhigh 0 0] \
                [list sat_dp_mv_$state$suffix [expr {$qn - $sd}] XMDP $qn $dhigh $sd 0]
        } else {
            dict set result vgs_ckn_mv_$state$suffix $ckhigh
            dict set result vgs_qn_mv_$state$suffix  [expr {$qp - $sq}]
            lappend replicas \
                [list sat_ckn_mv_$state$suffix $sq XMCKN $sq $ckhigh 0 0] \
                [list sat_qn_mv_$state$suffix [expr {$qn - $sq}] XMQN $qn $qp $sq 0]
        }
        lappend replicas \
            [list sat_lp_mv_$state$suffix [expr {$vdd - $qp}] XLP $qp 0 $vdd $vdd] \
            [list sat_ln_mv_$state$suffix [expr {$vdd - $qn}] XLN $qn 0 $vdd $vdd]
    }
    list $result $replicas
}

# Both cases, the margins from one run of lone devices.  Nominal: clock
# high at VDD, 250 mV data high at VDD.  Worst: clock high at VDD, 500 mV
# data high 60 mV below VDD.
proc headroom_expected {} {
    global headroom_cache
    if {[info exists headroom_cache]} {
        return $headroom_cache
    }
    lassign [headroom_case [stub_weight 0.65 0 0.5 0 1] 1200.0 1200.0 ""] nominal first
    lassign [headroom_case [stub_weight 0.65 0 0.9 0.06 1] 1200.0 1140.0 _worst] worst second
    set expected [dict merge $nominal $worst]
    set devices {}
    set index 0
    foreach replica [concat $first $second] {
        lassign $replica figure vds device d g s b
        lappend devices [list r$index $device [expr {$d / 1e3}] [expr {$g / 1e3}] \
            [expr {$s / 1e3}] [expr {$b / 1e3}]]
        incr index
    }
    set vdss [vdss_of $devices]
    set index 0
    foreach replica [concat $first $second] {
        lassign $replica figure vds
        dict set expected $figure [expr {$vds - 1e3 * [dict get $vdss r$index]}]
        incr index
    }
    set headroom_cache $expected
}

# Headroom figures against the expected ones, a list of mismatches.  The
# margins go through two rounded alters and echoes, so they are held to
# 0.01 mV.
proc headroom_compare {figures expected} {
    set misses {}
    dict for {name want} $expected {
        set printed [dict get $figures $name]
        if {[llength $printed] != 1} {
            lappend misses "$name printed $printed"
            continue
        }
        if {[string match sat_* $name]} {
            set near [expr {abs($printed - $want) <= 0.01}]
        } else {
            set near [close_to $printed $want]
        }
        if {!$near} {
            lappend misses "$name $printed not $want"
        }
    }
    return $misses
}

# ----------------------------------------------------------------------
# Spec bench
# ----------------------------------------------------------------------

# A deck with one of its lines rewritten, as a deliberate test bug
proc deck_variant {deck pattern replacement} {
    set folder [scratch]
    set variant [file join $folder deck.sp]
    set text [read_text $deck]
    if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
        error "deck_variant: no '$pattern' in the deck"
    }
    set handle [open $variant w]
    puts $handle "* deliberate test bug: '$pattern' rewritten"
    puts -nonewline $handle [string range $text [expr {[string first \n $text] + 1}] end]
    close $handle
    return $variant
}

test spec-weights {the stub gives each run its own weight} -body {
    lmap levels {{0.72 0.012 0.5 0.06} {0.8 0.02 0.5 0.06} {0.65 0 0.9 0}
                 {0.65 0 0.5 0} {0.65 0.02 0.5 0}} {
        format %.6g [stub_weight {*}$levels 1]
    }
} -result {15 11.25 7.5 3.75 0}

test spec-early {every worst value at run 0, the clock from cml_buf_x1, and on QP} -body {
    set output [bench_output early $spec_deck $stub 1 1 1 0]
    compare [figures::parse $output $latch] [spec_expected 15.0]
} -result {}

test spec-late {every worst value at run 4 and on QN} -body {
    set output [bench_output late $spec_deck $stub -1 0 1 0]
    compare [figures::parse $output $latch] [spec_expected 0.0]
} -result {}

test spec-clock {run 0 logs the clock of the cml_buf_x1 stand-in} -body {
    set output [bench_output early $spec_deck $stub 1 1 1 0]
    set pattern {^run 0 clock from cml_buf_x1, data 0.5 V drop 0.06 V\n  clock at the latch: swing at least (\S+) mV, high at most (\S+) mV below VDD$}
    if {![regexp -line $pattern $output -> swing drop]} {
        error "no clock line of run 0"
    }
    list [close_to $swing 720.0] [close_to $drop 12.0 1e-4]
} -result {1 1}

test spec-flip {a latch that flips in hold prints no figures} -body {
    set output [bench_output flip $spec_deck $stub 1 1 0 0]
    list [regexp -line {^Error: cml_lat_x1 bench, state 2 of run 0 did not settle} $output] \
        [catch {figures::parse $output $latch} message] $message
} -result {1 1 {figures: missing figure swing_mv}}

test spec-ripple-past {2.2 mV of ripple in a window prints no figures} -body {
    set output [bench_output ripple_past $spec_deck $stub 1 1 1 1.1e-3]
    list [regexp -line {^Error: cml_lat_x1 bench, state 0 of run 0 did not settle} $output] \
        [catch {figures::parse $output $latch} message] $message
} -result {1 1 {figures: missing figure swing_mv}}

test spec-ripple-within {1.8 mV of ripple in a window settles} -body {
    set output [bench_output ripple_within $spec_deck $stub 1 1 1 0.9e-3]
    set figures [figures::parse $output $latch]
    set expected [spec_expected 15.0]
    dict set expected swing_mv    {257.7 361.8}
    dict set expected voh_drop_mv 26.4
    dict set expected hold_voh_drop_mv 61.4
    set misses {}
    foreach name {swing_mv voh_drop_mv hold_voh_drop_mv} {
        foreach value [dict get $figures $name] want [dict get $expected $name] {
            if {abs($value - $want) > 0.01} {
                lappend misses "$name $value not $want"
            }
        }
    }
    set misses
} -result {}

# A root of its own with one line of schematic
proc width_root {line} {
    set folder [scratch]
    file mkdir [file join $folder cdl]
    set handle [open [file join $folder cdl cml_lat_x1.cdl] w]
    puts $handle $line
    close $handle
    return $folder
}

test spec-width {the density follows the clock width of the schematic} -setup {
    set other [width_root "XMCKP SD CKP VSS VSS sg13_lv_nmos w=2.5u l=0.13u m=3"]
} -body {
    set output [run_bench $spec_deck $stub 1 1 1 0 $other]
    set density [dict get [figures::parse $output $latch] ck_density_ma_um]
    set wide  [dict get [spec_expected 15.0 7.5] ck_density_ma_um]
    set plain [dict get [spec_expected 15.0] ck_density_ma_um]
    list [close_to $density $wide] [close_to $density $plain]
} -cleanup {
    file delete -force $other
} -result {1 0}

test spec-width-single {a clock device without m counts once} -setup {
    set other [width_root "XMCKP SD CKP VSS VSS sg13_lv_nmos w=6.0u l=0.13u"]
} -body {
    set output [run_bench $spec_deck $stub 1 1 1 0 $other]
    set density [dict get [figures::parse $output $latch] ck_density_ma_um]
    close_to $density [dict get [spec_expected 15.0 6.0] ck_density_ma_um]
} -cleanup {
    file delete -force $other
} -result 1

test spec-no-width {a schematic without a clock width prints no figures} -setup {
    set other [width_root "XMCKP SD CKP VSS VSS sg13_lv_nmos l=0.13u m=2"]
} -body {
    set output [run_bench $spec_deck $stub 1 1 1 0 $other]
    list [regexp -line {^Error: cml_lat_x1 bench, no clock width in cdl/cml_lat_x1.cdl$} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force $other
} -result {1 1 {figures: missing figure swing_mv}}

test spec-no-schematic {a root without the schematic prints no figures} -setup {
    set other [scratch]
} -body {
    set output [run_bench $spec_deck $stub 1 1 1 0 $other]
    list [regexp -line {^Error: cml_lat_x1 bench, no clock width in cdl/cml_lat_x1.cdl$} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force $other
} -result {1 1 {figures: missing figure swing_mv}}

test spec-no-cell {a deck without the cell prints no figures} -body {
    set output [run_bench $spec_deck "" 1 1 1 0]
    figures::parse $output $latch
} -returnCodes error -result {figures: missing figure swing_mv}

# The stub with one of its lines rewritten
proc stub_variant {pattern replacement} {
    set folder [scratch]
    set variant [file join $folder stub.sp]
    set text [read_text $::stub]
    if {[regsub -all -line $pattern $text $replacement text] == 0} {
        error "stub_variant: no '$pattern' in the stub"
    }
    set handle [open $variant w]
    puts -nonewline $handle $text
    close $handle
    return $variant
}

test spec-no-driver {a deck without cml_buf_x1 prints no figures} -setup {
    set variant [stub_variant {^\.subckt cml_buf_x1 } {.subckt other_buf_x1 }]
} -body {
    set output [run_bench $spec_deck $variant 1 1 1 0]
    figures::parse $output $latch
} -cleanup {
    file delete -force [file dirname $variant]
} -returnCodes error -result {figures: missing figure swing_mv}

test spec-no-bias {a deck without cml_bias prints no figures} -setup {
    set variant [stub_variant {^\.subckt cml_bias } {.subckt other_bias }]
} -body {
    set output [run_bench $spec_deck $variant 1 1 1 0]
    figures::parse $output $latch
} -cleanup {
    file delete -force [file dirname $variant]
} -returnCodes error -result {figures: missing figure swing_mv}

test spec-stuck-driver {a clock driver stuck in hold prints no figures} -setup {
    set variant [stub_variant {\* \(v\(AP\) - v\(AN\)\)$} {* (-0.5)}]
} -body {
    set output [run_bench $spec_deck $variant 1 1 1 0]
    list [regexp -line {^Error: cml_lat_x1 bench, state \d of run 0 did not settle} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 {figures: missing figure swing_mv}}

test spec-no-load-current {a load current that cannot be read prints no figures} -setup {
    set variant [deck_variant $spec_deck {-i\(vrld\)$} {-i(vnosuch)}]
} -body {
    set output [run_bench $variant $stub 1 1 1 0]
    list [regexp -line {^Error: cml_lat_x1 bench, no load replica current at the high drop of state 2 of run 0$} $output] \
        [regexp -line {^Error: cml_lat_x1 bench, no load replica current at the low drop of state 5 of run 4$} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 1 {figures: missing figure swing_mv}}

test spec-unbiased-load {a load replica left at its netlist drop prints no figures} -setup {
    set variant [deck_variant $spec_deck {^\s*alter vrld dc = .*$} {}]
} -body {
    set output [run_bench $variant $stub 1 1 1 0]
    list [regexp -line {^Error: cml_lat_x1 bench, no load replica current at the high drop of state 2 of run 0$} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 {figures: missing figure swing_mv}}

test spec-unrailed-load {a load replica left without its rail prints no figures} -setup {
    set variant [deck_variant $spec_deck {^\s*alter vrls dc = .*$} {}]
} -body {
    set output [run_bench $variant $stub 1 1 1 0]
    list [regexp -line {^Error: cml_lat_x1 bench, no load replica current at the low drop of state 5 of run 4$} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 {figures: missing figure swing_mv}}

# The replica's drop offset by a few uV, against the bench's 10 uV
proc offset_drop {offset} {
    deck_variant $::spec_deck {^(\s*)alter vrld dc = .*$} \
        "\\1let value = value + $offset\n\\1alter vrld dc = \$\\&value"
}

test spec-load-drop-past {a replica 12 uV off its drop prints no figures} -setup {
    set variant [offset_drop 1.2e-5]
} -body {
    set output [run_bench $variant $stub 1 1 1 0]
    list [regexp -line {^Error: cml_lat_x1 bench, no load replica current at the high drop of state 2 of run 0$} $output] \
        [catch {figures::parse $output $latch} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 {figures: missing figure swing_mv}}

test spec-load-drop-within {a replica 8 uV off its drop passes} -setup {
    set variant [offset_drop 0.8e-5]
} -body {
    set output [run_bench $variant $stub 1 1 1 0]
    list [regexp -line {^Error} $output] [llength [dict keys [figures::parse $output $latch]]]
} -cleanup {
    file delete -force [file dirname $variant]
} -result {0 6}

# ----------------------------------------------------------------------
# Headroom bench
# ----------------------------------------------------------------------

proc headroom_output {} {
    global headroom_output
    if {![info exists headroom_output]} {
        set headroom_output [run_headroom $::headroom_deck $::stub 1 0]
    }
    return $headroom_output
}

test headroom-figures {every voltage and saturation margin of both cases} -body {
    headroom_compare [figures::parse [headroom_output] $headroom] [headroom_expected]
} -result {}

test headroom-names {the figures are exactly the expected ones} -body {
    set printed [dict keys [figures::parse [headroom_output] $headroom]]
    list [llength $printed] [expr {[lsort $printed] eq [lsort [dict keys [headroom_expected]]]}]
} -result {56 1}

test headroom-cases {the worst case drives its data high 60 mV below VDD} -body {
    set figures [figures::parse [headroom_output] $headroom]
    lmap name {vgs_dp_mv_tr vgs_dp_mv_tr_worst} {
        format %.1f [dict get $figures $name]
    }
} -result {960.0 900.0}

test headroom-flip {a latch that flips in hold prints no figures} -body {
    set output [run_headroom $headroom_deck $stub 0 0]
    list [regexp -line {^Error: cml_lat_x1 headroom, state 1 of 0 did not settle} $output] \
        [catch {figures::parse $output $headroom} message] $message
} -result {1 1 {figures: missing figure vds_ckp_mv_tr}}

test headroom-ripple-past {2.2 mV of ripple in a window prints no figures} -body {
    set output [run_headroom $headroom_deck $stub 1 1.1e-3]
    list [regexp -line {^Error: cml_lat_x1 headroom, state 0 of 0 did not settle} $output] \
        [catch {figures::parse $output $headroom} message] $message
} -result {1 1 {figures: missing figure vds_ckp_mv_tr}}

test headroom-ripple-within {1.8 mV of ripple in a window settles} -body {
    set output [run_headroom $headroom_deck $stub 1 0.9e-3]
    set figures [figures::parse $output $headroom]
    set misses {}
    foreach name {vds_lp_mv_tr vds_ln_mv_hold_worst sat_qn_mv_hold} {
        set want [dict get [headroom_expected] $name]
        if {abs([dict get $figures $name] - $want) > 0.05} {
            lappend misses "$name [dict get $figures $name] not $want"
        }
    }
    set misses
} -result {}

test headroom-no-inner-nets {a cell without SD and SQ prints no figures} -setup {
    set folder [scratch]
    set bare [file join $folder stub.sp]
    set handle [open $bare w]
    puts -nonewline $handle [regsub -all -line {^BS[DQ] .*$} [read_text $stub] ""]
    close $handle
} -body {
    set output [run_headroom $headroom_deck $bare 1 0]
    list [regexp -line {^Error: cml_lat_x1 headroom, case 0 has no nets} $output] \
        [catch {figures::parse $output $headroom} message] $message
} -cleanup {
    file delete -force $folder
} -result {1 1 {figures: missing figure vds_ckp_mv_tr}}

test headroom-no-vdss {a saturation voltage that cannot be read prints no figures} -setup {
    set variant [deck_variant $headroom_deck {nsg13_lv_nmos\[vdss\]$} {nsg13_lv_nmos[nosuch]}]
} -body {
    set output [run_headroom $variant $stub 1 0]
    list [regexp -line {^Error: cml_lat_x1 headroom, no saturation voltage of the ck replica in state 0 of 0$} $output] \
        [regexp -line {^Error: cml_lat_x1 headroom, no saturation voltage of the pair replica in state 1 of 1$} $output] \
        [catch {figures::parse $output $headroom} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 1 1 {figures: missing figure vds_ckp_mv_tr}}

test headroom-no-load-vdss {a load replica that cannot be read prints no figures} -setup {
    set variant [deck_variant $headroom_deck {xrln\.nsg13_lv_pmos\[vdss\]$} {xrln.nsg13_lv_pmos[nosuch]}]
} -body {
    set output [run_headroom $variant $stub 1 0]
    list [regexp -line {^Error: cml_lat_x1 headroom, no saturation voltage of the ln replica in state 1 of 1$} $output] \
        [regexp -line {of the lp replica} $output] \
        [catch {figures::parse $output $headroom} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 0 1 {figures: missing figure vds_ckp_mv_tr}}

test headroom-unbiased {a replica left at its netlist bias prints no figures} -setup {
    set variant [deck_variant $headroom_deck {^\s*alter vrqns dc = .*$} {}]
} -body {
    set output [run_headroom $variant $stub 1 0]
    list [regexp -line {^Error: cml_lat_x1 headroom, no saturation voltage of the pair replica in state 1 of 0$} $output] \
        [regexp -line {pair replica in state 0} $output] \
        [catch {figures::parse $output $headroom} message] $message
} -cleanup {
    file delete -force [file dirname $variant]
} -result {1 0 1 {figures: missing figure vds_ckp_mv_tr}}

# ----------------------------------------------------------------------
# Replicas against the schematic
# ----------------------------------------------------------------------

# Model, width, length and multiplier of an output load device, PMOS or
# resistor, or of its replica
proc load_device {text name} {
    if {![regexp -line "^$name\\s.*\$" $text line]} {
        error "load_device: no $name in the cell"
    }
    if {![regexp {\s(sg13_lv_pmos|rppd)\s} $line -> model] || \
            ![regexp {\sw=([0-9.]+)u(\s|$)} $line -> width] || \
            ![regexp {\sl=([0-9.]+)u(\s|$)} $line -> length]} {
        error "load_device: no model, width or length in '$line'"
    }
    set multiplier 1
    if {[regexp {\sm=} $line] && ![regexp {\sm=([0-9]+)(\s|$)} $line -> multiplier]} {
        error "load_device: garbled multiplier in '$line'"
    }
    list $model $width $length $multiplier
}

# Replicas of a deck whose sizes or model differ from the device each
# stands for, Xrckp for XMCKP, Xrlp for XLP and Xrrp for XRP.  The
# headroom replicas are single fingers and the load replicas whole
# devices, so sizes is cdl_device or load_device.
proc replica_misses {deck cdl {sizes cdl_device}} {
    set replicas [regexp -all -line -inline {^Xr\S+\s.*$} $deck]
    if {[llength $replicas] == 0} {
        error "replica_misses: no replicas in the deck"
    }
    set misses {}
    foreach line $replicas {
        set name [string range [lindex $line 0] 2 end]
        set matches [regexp -all -line -inline -nocase "^X\[ML\]?$name\\s.*\$" $cdl]
        if {[llength $matches] != 1} {
            error "replica_misses: [llength $matches] devices of the cell for Xr$name"
        }
        set device [lindex [lindex $matches 0] 0]
        set want [$sizes $cdl $device]
        set have [$sizes $line [lindex $line 0]]
        if {$have ne $want} {
            lappend misses "Xr$name $have, $device $want"
        }
    }
    return $misses
}

# Nets of a device line ahead of its model, with the replica's nets named
# as the QP load's
proc load_nets {text name} {
    if {![regexp -line "^$name\\s.*\$" $text line]} {
        error "load_nets: no $name"
    }
    set names [dict create RLD QP RLS VDD 0 VSS]
    set nets {}
    foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {$field in {sg13_lv_pmos rppd}} {
            return $nets
        }
        if {[dict exists $names $field]} {
            set field [dict get $names $field]
        }
        lappend nets $field
    }
    error "load_nets: no model in '$line'"
}

test replica-geometry {every replica has its device's model, width and length} -body {
    replica_misses [read_text $headroom_deck] [read_text [file join $root cdl cml_lat_x1.cdl]]
} -result {}

test replica-count {a replica for each on device} -body {
    lmap line [regexp -all -line -inline {^Xr\S+} [read_text $headroom_deck]] {string tolower $line}
} -result {xrckp xrckn xrdp xrqn xrlp xrln}

test load-replica-geometry {each load replica has its device's model, sizes and multiplier} -body {
    replica_misses [read_text $spec_deck] [read_text [file join $root cdl cml_lat_x1.cdl]] load_device
} -result {}

test load-replica-count {a replica for the PMOS and the resistor of one load} -body {
    lmap line [regexp -all -line -inline {^Xr\S+} [read_text $spec_deck]] {string tolower $line}
} -result {xrlp xrrp}

test load-replica-nets {the load replicas connect as the QP load} -body {
    set deck [read_text $spec_deck]
    set cdl  [read_text [file join $root cdl cml_lat_x1.cdl]]
    list [expr {[load_nets $deck Xrlp] eq [load_nets $cdl XLP]}] \
        [expr {[load_nets $deck Xrrp] eq [load_nets $cdl XRP]}]
} -result {1 1}

test load-replica-finger {a load replica of one finger is reported} -body {
    replica_misses "Xrlp RLD 0 RLS RLS sg13_lv_pmos w=1.75u l=0.13u" \
        "XLP   QP VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4" load_device
} -result {{Xrlp sg13_lv_pmos 1.75 0.13 1, XLP sg13_lv_pmos 1.75 0.13 4}}

test load-replica-longer {a resistor replica longer than its device is reported} -body {
    replica_misses "Xrrp RLS RLD RLS rppd w=0.5u l=5.5u" \
        "XRP   VDD QP VDD rppd w=0.5u l=5.0u" load_device
} -result {{Xrrp rppd 0.5 5.5 1, XRP rppd 0.5 5.0 1}}

test load-replica-garbled {a garbled multiplier fails} -body {
    replica_misses "Xrlp RLD 0 RLS RLS sg13_lv_pmos w=1.75u l=0.13u m=4" \
        "XLP   QP VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4x" load_device
} -returnCodes error -result {load_device: garbled multiplier in 'XLP   QP VSS VDD VDD sg13_lv_pmos w=1.75u l=0.13u m=4x'}

test load-replica-nets-swapped {a resistor replica with its ends swapped is told apart} -body {
    expr {[load_nets "Xrrp RLD RLS RLS rppd w=0.5u l=5.0u" Xrrp] eq \
        [load_nets "XRP   VDD QP VDD rppd w=0.5u l=5.0u" XRP]}
} -result 0

test replica-wider {a replica wider than its device is reported} -body {
    replica_misses "Xrdp D G S 0 sg13_lv_nmos w=3.0u l=0.13u" \
        "XMDP  QN DP SD VSS sg13_lv_nmos w=2.86u l=0.13u m=14"
} -result {{Xrdp sg13_lv_nmos 3.0 0.13, XMDP sg13_lv_nmos 2.86 0.13}}

test replica-model {a PMOS replica of an NMOS device is reported} -body {
    replica_misses "Xrdp D G S 0 sg13_lv_pmos w=2.86u l=0.13u" \
        "XMDP  QN DP SD VSS sg13_lv_nmos w=2.86u l=0.13u m=14"
} -result {{Xrdp sg13_lv_pmos 2.86 0.13, XMDP sg13_lv_nmos 2.86 0.13}}

test replica-no-device {a replica without its device fails} -body {
    replica_misses "Xrqn D G S 0 sg13_lv_nmos w=2.86u l=0.13u" \
        "XMDP  QN DP SD VSS sg13_lv_nmos w=2.86u l=0.13u m=14"
} -returnCodes error -result {replica_misses: 0 devices of the cell for Xrqn}

test replica-no-length {a device without a length fails} -body {
    replica_misses "Xrdp D G S 0 sg13_lv_nmos w=2.86u l=0.13u" \
        "XMDP  QN DP SD VSS sg13_lv_nmos w=2.86u m=14"
} -returnCodes error -result {cdl_device: no model, width or length in 'XMDP  QN DP SD VSS sg13_lv_nmos w=2.86u m=14'}

cleanupTests
