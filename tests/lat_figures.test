# ----------------------------------------------------------------------
# lat_figures.test
# Latch share and density against clock currents
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench figures.tcl]
source [file join $root tests common.tcl]

set cdl           [file join $root cdl cml_lat_x1.cdl]
set driver_cdls   [list [file join $root cdl cml_bias.cdl] [file join $root cdl cml_buf_x1.cdl]]
set spec_deck     [file join $root bench decks cml_lat_x1.sp]
set headroom_deck [file join $root bench decks cml_lat_x1_headroom.sp]
set currents_deck [file join $cases lat_x1_currents.sp]
set knee_deck     [file join $cases lat_x1_knee.sp]

set direct {share_direct_pct density_direct_ma_um sd_direct_mv_tr}

# Inputs of the spec bench's run 0, as it echoes them, and of the current deck
set run0 {clock cml_buf_x1 data 0.5 data_drop 0.06}

# Typical corner, and the slow corner of the headroom study
set corner {mos mos_tt res res_typ vdd 1.2 temp 27}
set slow   {mos mos_ss res res_wcs vdd 1.08 temp 125}

# Limits, relative and in mV
set share_limit   0.20
set density_limit 0.10
set sd_limit      2.0
set knee_limit    0.25

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# A 0 V source in series with each clock drain, SD to SDM for XMCKP
proc instrument {text} {
    foreach device {XMCKP XMCKN} {
        set source V[string range $device 1 end]
        set pattern "^$device\\s+(\\S+)(\\s.*)$"
        set count [regsub -line $pattern $text "$device \\1M\\2\n$source \\1 \\1M 0" text]
        if {$count != 1} {
            error "lat_figures: $count lines of $device in the cell"
        }
    }
    return $text
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Wrapper deck run in batch with the kit's models
# The deck's own title line is dropped, because only the wrapper's first
# line is the title.  The kit's .spiceinit loads the OSDI models, so
# ngspice starts in the run folder.  ROOT is the repository's root, as
# signoff gives it, where the spec deck reads the clock width.
proc run_deck {deck cell corner {params {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set folder [scratch]
    file copy [file join $models .spiceinit] $folder

    set handle [open [file join $folder cell.sp] w]
    puts -nonewline $handle $cell
    close $handle

    set text [read_text $deck]
    set body [string range $text [expr {[string first \n $text] + 1}] end]
    set handle [open [file join $folder wrapper.sp] w]
    puts $handle "* lat_figures wrapper"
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
    set ::env(ROOT) $::root
    set here [pwd]
    cd $folder
    catch {exec ngspice -b wrapper.sp 2>@1} output
    cd $here
    file delete -force $folder
    return $output
}

# One run of each variant, kept for the tests that read it.  Every cell
# goes in with cml_bias and cml_buf_x1, which the spec bench and the
# current deck drive the clock through.
proc deck_output {key} {
    global outputs cdl driver_cdls spec_deck headroom_deck currents_deck knee_deck corner slow
    if {[info exists outputs($key)]} {
        return $outputs($key)
    }
    set plain [read_text $cdl]
    set width [clock_width $plain]
    set drivers ""
    foreach path $driver_cdls {
        append drivers [read_text $path]
    }
    set instrumented [instrument $plain]$drivers
    set library [list buffered 1 data_swing [dict get $::run0 data] \
        data_drop [dict get $::run0 data_drop] ck_width_um $width]
    switch -- $key {
        spec {
            set output [run_deck $spec_deck $instrumented $corner]
        }
        headroom {
            set output [run_deck $headroom_deck $instrumented $corner]
        }
        direct {
            set output [run_deck $currents_deck $instrumented $corner $library]
        }
        direct_headroom {
            set output [run_deck $currents_deck $instrumented $corner \
                [list buffered 0 data_swing 0.5 data_drop 0 ck_width_um $width]]
        }
        plain {
            set output [run_deck $currents_deck $plain$drivers $corner $library]
        }
        headroom_slow {
            set output [run_deck $headroom_deck $plain $slow]
        }
        knee {
            lassign [finger $plain XMCKP] finger_width finger_length
            set output [run_deck $knee_deck "" $slow \
                [list ck_width $finger_width ck_length $finger_length]]
        }
    }
    set outputs($key) $output
    return $output
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Inputs and off share that the spec bench echoes for one run, the clock
# either from cml_buf_x1 or ideal with its swing and drop
proc bench_run {output run} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set pattern "^run $run clock (from cml_buf_x1|\\S+ V drop \\S+ V), data (\\S+) V drop (\\S+) V\n"
    append pattern {  clock at the latch: .*\n}
    append pattern {  swing .*, off share (\S+) %$}
    if {![regexp -line $pattern $output -> clock data data_drop share]} {
        error "lat_figures: no run $run in the bench output"
    }
    set result [dict create]
    if {$clock eq "from cml_buf_x1"} {
        dict set result clock cml_buf_x1
        set values {}
    } else {
        lassign $clock swing - - drop
        set result [dict create clock $swing clock_drop $drop]
        set values [list $swing $drop]
    }
    foreach value [list {*}$values $data $data_drop $share] {
        if {![regexp "^$number\$" $value]} {
            error "lat_figures: garbled run $run, '$value'"
        }
    }
    dict merge $result [dict create data $data data_drop $data_drop share $share]
}

proc relative_miss {name value reference limit} {
    if {abs($value - $reference) > $limit * abs($reference)} {
        return "$name $value against $reference, more than [expr {100 * $limit}] %"
    }
    return ""
}

proc absolute_miss {name value reference limit} {
    if {abs($value - $reference) > $limit} {
        return "$name $value against $reference, more than $limit"
    }
    return ""
}

# Bench off share of run 0 against the clock currents
proc share_check {bench direct} {
    global share_limit
    set share  [dict get [bench_run $bench 0] share]
    set direct [dict get [figures::parse $direct $::direct] share_direct_pct]
    relative_miss ck_off_share_pct $share $direct $share_limit
}

# Bench density against the on clock current, transparent
proc density_check {bench direct} {
    global density_limit
    set density [dict get [figures::parse $bench ck_density_ma_um] ck_density_ma_um]
    set direct  [dict get [figures::parse $direct $::direct] density_direct_ma_um]
    relative_miss ck_density_ma_um $density $direct $density_limit
}

# Headroom deck clock drain voltage against V(SD), transparent
proc sd_check {headroom direct} {
    global sd_limit
    set vds    [dict get [figures::parse $headroom vds_ckp_mv_tr] vds_ckp_mv_tr]
    set direct [dict get [figures::parse $direct $::direct] sd_direct_mv_tr]
    absolute_miss vds_ckp_mv_tr $vds $direct $sd_limit
}

# Saturation voltage of the on clock device, transparent, from the
# headroom figures against the knee of its output curve
proc knee_check {headroom knee} {
    global knee_limit
    set names {vds_ckp_mv_tr sat_ckp_mv_tr}
    set figures [figures::parse $headroom $names]
    set vdsat [expr {[dict get $figures vds_ckp_mv_tr] - [dict get $figures sat_ckp_mv_tr]}]
    set knee [dict get [figures::parse $knee knee_vdsat_mv] knee_vdsat_mv]
    relative_miss vdsat_ckp_mv_tr $vdsat $knee $knee_limit
}

# Finger width and length of a device in um, {w l}
proc finger {text device} {
    if {![regexp -line "^$device\\s.*\$" $text line]} {
        error "lat_figures: no $device in the cell"
    }
    if {![regexp {\sw=([0-9.]+)u(\s|$)} $line -> width] || \
            ![regexp {\sl=([0-9.]+)u(\s|$)} $line -> length]} {
        error "lat_figures: no width or length in '$line'"
    }
    list $width $length
}

# ----------------------------------------------------------------------
# Against the clock currents
# ----------------------------------------------------------------------

test run-0 {the bench's run 0 is the current deck's input} -body {
    set levels [bench_run [deck_output spec] 0]
    dict remove $levels share
} -result $run0

test share {bench off share within 20 % of the direct share} -body {
    share_check [deck_output spec] [deck_output direct]
} -result {}

test density {bench density within 10 % of the direct density} -body {
    density_check [deck_output spec] [deck_output direct]
} -result {}

test headroom-sd {vds_ckp_mv_tr within 2 mV of V(SD) at 500 mV data} -body {
    sd_check [deck_output headroom] [deck_output direct_headroom]
} -result {}

# In the square law the knee is the saturation voltage itself.  The short
# device's velocity saturation bends the curve, and at the slow corner the
# knee came 4 to 16 percent under the model's figure for gate-source
# voltages of 0.65 to 1.08 V, so 25 percent still catches a factor of 2.
test headroom-knee {clock device saturation voltage within 25 % of the knee, slow corner} -body {
    knee_check [deck_output headroom_slow] [deck_output knee]
} -result {}

test no-sources {a cell without VMCKP fails the comparison} -body {
    set output [deck_output plain]
    list [regexp -line {^Error: lat_x1_currents, no sources} $output] \
        [catch {share_check [deck_output spec] $output} message] $message
} -result {1 1 {figures: missing figure share_direct_pct}}

# ----------------------------------------------------------------------
# Limits and inputs
# ----------------------------------------------------------------------

test share-limit {just past 20 % either way misses, just within passes} -body {
    list [relative_miss share 11.99 10.0 0.2] [relative_miss share 12.01 10.0 0.2] \
        [relative_miss share 8.01 10.0 0.2] [relative_miss share 7.99 10.0 0.2]
} -result {{} {share 12.01 against 10.0, more than 20.0 %} {} {share 7.99 against 10.0, more than 20.0 %}}

test density-limit {just past 10 % either way misses, just within passes} -body {
    list [relative_miss density 0.3299 0.3 0.1] [relative_miss density 0.3301 0.3 0.1] \
        [relative_miss density 0.2701 0.3 0.1] [relative_miss density 0.2699 0.3 0.1]
} -result {{} {density 0.3301 against 0.3, more than 10.0 %} {} {density 0.2699 against 0.3, more than 10.0 %}}

test sd-limit {just past 2 mV either way misses, just within passes} -body {
    list [absolute_miss sd 451.99 450.0 2.0] [absolute_miss sd 452.01 450.0 2.0] \
        [absolute_miss sd 448.01 450.0 2.0] [absolute_miss sd 447.99 450.0 2.0]
} -result {{} {sd 452.01 against 450.0, more than 2.0} {} {sd 447.99 against 450.0, more than 2.0}}

test knee-limit {just past 25 % either way misses, just within passes} -body {
    list [relative_miss vdsat 499.9 400.0 0.25] [relative_miss vdsat 500.1 400.0 0.25] \
        [relative_miss vdsat 300.1 400.0 0.25] [relative_miss vdsat 299.9 400.0 0.25]
} -result {{} {vdsat 500.1 against 400.0, more than 25.0 %} {} {vdsat 299.9 against 400.0, more than 25.0 %}}

test knee-doubled {a margin taken against twice the saturation voltage misses} -body {
    knee_check "vds_ckp_mv_tr = 444.0\nsat_ckp_mv_tr = -406.0" "knee_vdsat_mv = 400.0"
} -result {vdsat_ckp_mv_tr 850.0 against 400.0, more than 25.0 %}

test knee-halved {a margin taken against half the saturation voltage misses} -body {
    knee_check "vds_ckp_mv_tr = 444.0\nsat_ckp_mv_tr = 231.5" "knee_vdsat_mv = 400.0"
} -result {vdsat_ckp_mv_tr 212.5 against 400.0, more than 25.0 %}

test no-knee {a knee run without its figure fails} -body {
    knee_check "vds_ckp_mv_tr = 444.0\nsat_ckp_mv_tr = 19.0" "Error: lat_x1_knee, no output curve"
} -returnCodes error -result {figures: missing figure knee_vdsat_mv}

test finger-size {finger width and length of the clock device} -body {
    finger "XMCKP SD CKP VSS VSS sg13_lv_nmos w=0.875u l=0.13u m=4" XMCKP
} -result {0.875 0.13}

test finger-no-length {a device without a length fails} -body {
    finger "XMCKP SD CKP VSS VSS sg13_lv_nmos w=0.875u m=4" XMCKP
} -returnCodes error -result {lat_figures: no width or length in 'XMCKP SD CKP VSS VSS sg13_lv_nmos w=0.875u m=4'}

test swapped-share {the on device's share as the bench's misses} -body {
    relative_miss share 87.2 12.8 0.2
} -result {share 87.2 against 12.8, more than 20.0 %}

set clock_line "  clock at the latch: swing at least 650 mV, high at most 0 mV below VDD"

test ideal-run {an ideal run's clock levels are read} -body {
    bench_run "run 2 clock 0.65 V drop 0 V, data 0.5 V drop 0 V\n$clock_line\n  swing 1 to 2 mV, off share 3.4 %" 2
} -result {clock 0.65 clock_drop 0 data 0.5 data_drop 0 share 3.4}

test no-run {bench output without run 0 fails} -body {
    bench_run "run 1 clock 0.8 V drop 0.06 V, data 0.25 V drop 0.06 V\n$clock_line\n  swing 1 to 2 mV, off share 3.4 %" 0
} -returnCodes error -result {lat_figures: no run 0 in the bench output}

test garbled-run {a garbled share fails} -body {
    bench_run "run 0 clock from cml_buf_x1, data 0.25 V drop 0.06 V\n$clock_line\n  swing 1 to 2 mV, off share 12.7x %" 0
} -returnCodes error -result {lat_figures: garbled run 0, '12.7x'}

test garbled-clock {a garbled ideal clock swing fails} -body {
    bench_run "run 1 clock 0.8x V drop 0.06 V, data 0.25 V drop 0.06 V\n$clock_line\n  swing 1 to 2 mV, off share 3.4 %" 1
} -returnCodes error -result {lat_figures: garbled run 1, '0.8x'}

test no-clock-device {a cell without XMCKN is not instrumented} -body {
    instrument [regsub -line {^XMCKN .*$} [read_text $cdl] ""]
} -returnCodes error -result {lat_figures: 0 lines of XMCKN in the cell}

test instrumented-lines {each clock drain moves behind its source} -body {
    lmap line [regexp -all -line -inline {^[XV]MCK.*$} [instrument [read_text $cdl]]] {
        lrange $line 0 3
    }
} -result {{XMCKP SDM CKP VSS} {VMCKP SD SDM 0} {XMCKN SQM CKN VSS} {VMCKN SQ SQM 0}}

test width {clock width is w times m} -body {
    list [clock_width "XMCKP SD CKP VSS VSS sg13_lv_nmos w=1.5u l=0.13u m=2"] \
        [clock_width "XMCKP SD CKP VSS VSS sg13_lv_nmos w=2.5u l=0.13u"]
} -result {3.0 2.5}

test no-width {a clock device without w fails} -body {
    clock_width "XMCKP SD CKP VSS VSS sg13_lv_nmos l=0.13u m=2"
} -returnCodes error -result {clock_width: no width in 'XMCKP SD CKP VSS VSS sg13_lv_nmos l=0.13u m=2'}

cleanupTests
