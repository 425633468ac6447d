# ----------------------------------------------------------------------
# speed_study.tcl
# Latch, divider and clock driver sized together for speed
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval speed {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Parasitics of the extracted cml_div2_x1: junctions per finger (um2
    # per um of finger width, um of perimeter beyond the width), and on
    # every node that is no rail a grounded wiring capacitance of node_cap
    # plus width_cap per um of attached device width, clock_cap more on
    # each clock phase between driver and divider
    variable junction   0.19
    variable perimeter  0.38
    variable node_cap   4e-15
    variable width_cap  0.2e-15
    variable clock_cap  10e-15
    variable rails      {0 VSS VDD VDDK VDDI VLOAD}

    # Devices of the candidates, um: finger widths, rppd widths, tail and
    # reference length, and the reference current in A
    variable finger       1.0
    variable rppd_width   1.0
    variable rppd_ohms    280.0
    variable shift_width  0.5
    variable tail_length  0.26
    variable tail_finger  2.0
    variable length       0.13
    variable iref         100e-6

    # Chosen bias unless -bias names another
    variable bias_default j0.025-s2.99-n2-l0.5

    # Division: rate, driver input (swing and drop of the high, V), run
    # length in input periods and steps per input period.  The divider
    # output carries the next driver's input, whose own outputs carry a
    # divider's clock pair with its drains at load_drain.
    variable rate        8e9
    variable drive       {0.5 0.06}
    variable run_periods 48
    variable steps       125
    variable load_drain  0.4
    variable loaded      1

    # Clock of the divider: buf (the driver from the drive) or an ideal
    # sine of the clock class's least swing with its high at VDD
    variable clock       buf
    variable ideal_swing 0.65

    # Free run: clock pins held at the clock class's mid level, length in
    # s, steps in s, output periods judged and least swing in V
    variable free_level  0.3625
    variable free_stop   8e-9
    variable free_step   1e-12
    variable free_swing  0.05

    # Range search: grid exponents around the start, ratio and bisection
    # steps, as in char.tcl
    variable grid        {-8 2}

    # Driver levels: input extremes {swing drop} of the data class and
    # the limits of the clock class and of bias_copy and the input share
    variable driver_inputs {{0.5 0} {0.9 0} {0.5 0.06} {0.9 0.06}}
    variable driver_limits {
        swing_min 650
        swing_max 800
        voh       20
        copy      10
        share     95
        idd       1.5
        headroom  190
    }

    # Tail copy: drain voltages in V and the tail's multiple of IREF
    variable copy_drains {0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6}
    variable copy_count  10

    # Calibration: upper edges of the extracted cml_div2_x1 in Hz
    # (datasheet, section 9.4), the tolerance, and the drive they had
    variable calibration {
        slow    {temp 125 edge 1.19e9}
        typical {temp 27  edge 2.83e9}
    }
    variable calibration_limit 0.10
    variable calibration_drive {0.25 0.06}
}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

# Latch candidates are written as lat_study writes them (ck7-d12-q10-p2-r3),
# with fingers of the study's finger width and rppd loads of its rppd
# width.  The candidate becomes a dict of {width fingers} per device.
proc speed::latch_candidates {text} {
    variable finger
    variable rppd_width
    set lat_study::finger $finger
    set lat_study::rppd_width $rppd_width
    set lat_study::pmos_length $speed::length
    lat_study::expand $text
}

proc speed::latch_devices {candidate} {
    variable rppd_width
    set devices [dict create name [dict get $candidate name]]
    foreach key {ck d q p} {
        dict set devices $key [lat_study::fingers [dict get $candidate $key]]
    }
    dict set devices lp [dict get $candidate lp]
    if {[dict get $candidate r] > 0} {
        dict set devices r [list $rppd_width [dict get $candidate r]]
    } else {
        dict set devices r {}
    }
    return $devices
}

# Driver candidates: stages joined by +, each p (pair width of each
# device), t (tail in multiples of IREF) and r (rppd load length), with
# optional w (rppd width) and f (finger width), for example
# p12-t4-r6.5+p20-t9.5-r2.45.  Each field takes one value.
proc speed::driver_candidate {text} {
    variable finger
    variable rppd_width
    set stages {}
    foreach part [split $text +] {
        set stage [dict create w $rppd_width f $finger]
        set given {}
        foreach field [split $part -] {
            if {![regexp {^(p|t|r|w|f)([0-9.]+)$} $field -> key value] || \
                    ![regexp $figures::number $value]} {
                error "speed: garbled field '$field' in driver '$text'"
            }
            if {$key in $given} {
                error "speed: field $key twice in driver '$text'"
            }
            lappend given $key
            if {$value <= 0} {
                error "speed: field $key of driver '$text' is not positive"
            }
            dict set stage $key [expr {double($value)}]
        }
        foreach key {p t r} {
            if {$key ni $given} {
                error "speed: a stage of driver '$text' has no field $key"
            }
        }
        set count [expr {round([dict get $stage p] / [dict get $stage f])}]
        if {abs($count * [dict get $stage f] - [dict get $stage p]) > 1e-6} {
            error "speed: pair width [dict get $stage p] of driver '$text' is no\
                multiple of its finger [dict get $stage f]"
        }
        dict set stage m $count
        lappend stages $stage
    }
    if {[llength $stages] < 1 || [llength $stages] > 2} {
        error "speed: driver '$text' has [llength $stages] stages, expected 1 or 2"
    }
    dict create name $text stages $stages
}

# Drivers of a text whose fields may list values, p8,10-t4-v0.65+p16-t9.5-r2.5,
# every combination.  A field v gives the stage's swing in V in place of
# r: the load length that gives it with the whole tail at rppd_ohms per
# square, to 0.01 um.
proc speed::driver_candidates {text} {
    variable iref
    variable rppd_width
    variable rppd_ohms
    set texts {{}}
    set index 0
    foreach part [split $text +] {
        set stages {{}}
        foreach field [split $part -] {
            if {![regexp {^(p|t|r|v|w|f)([0-9.,]+)$} $field -> key list]} {
                error "speed: garbled field '$field' in driver '$text'"
            }
            set values [split $list ,]
            if {"" in $values} {
                error "speed: garbled field '$field' in driver '$text'"
            }
            set next {}
            foreach stage $stages {
                foreach value $values {
                    lappend next [concat $stage [list $key $value]]
                }
            }
            set stages $next
        }
        set next {}
        foreach prefix $texts {
            foreach stage $stages {
                lappend next [concat $prefix [list $stage]]
            }
        }
        set texts $next
        incr index
    }
    set drivers {}
    foreach combination $texts {
        set parts {}
        foreach stage $combination {
            if {[dict exists $stage v]} {
                if {[dict exists $stage r] || ![dict exists $stage t]} {
                    error "speed: a stage of driver '$text' with v needs t and no r"
                }
                foreach key {v t} {
                    if {![regexp $figures::number [dict get $stage $key]]} {
                        error "speed: garbled field $key in driver '$text'"
                    }
                }
                set width [expr {[dict exists $stage w] ? [dict get $stage w] : $rppd_width}]
                set length [expr {[dict get $stage v] * $width / \
                    ([dict get $stage t] * $iref * $rppd_ohms)}]
                set stage [dict remove $stage v]
                dict set stage r [format %g [expr {round(100 * $length) / 100.0}]]
            }
            set fields {}
            dict for {key value} $stage {
                lappend fields $key$value
            }
            lappend parts [join $fields -]
        }
        lappend drivers [driver_candidate [join $parts +]]
    }
    return $drivers
}

# Bias: j (tail density, mA/um), s (drain-shift rppd length, um, 0 for
# none), and optional n (pieces of length s in series), l and f (length
# and finger width of the reference and every tail, um), for example
# j0.025-s2.99-n2-l0.5
proc speed::bias_candidate {text} {
    set bias [dict create name $text l $speed::tail_length f $speed::tail_finger n 1]
    set given {}
    foreach field [split $text -] {
        if {![regexp {^(j|s|n|l|f)([0-9.]+)$} $field -> key value] || \
                ![regexp $figures::number $value]} {
            error "speed: garbled field '$field' in bias '$text'"
        }
        if {$key in $given} {
            error "speed: field $key twice in bias '$text'"
        }
        lappend given $key
        if {$key eq "n"} {
            dict set bias n $value
        } else {
            dict set bias $key [expr {double($value)}]
        }
    }
    foreach key {j s} {
        if {$key ni $given} {
            error "speed: bias '$text' has no field $key"
        }
    }
    if {[dict get $bias j] <= 0 || [dict get $bias l] <= 0 || [dict get $bias f] <= 0} {
        error "speed: bias '$text' has no positive density, length or finger"
    }
    if {![string is integer -strict [dict get $bias n]] || [dict get $bias n] < 1} {
        error "speed: bias '$text' needs a whole count of pieces"
    }
    return $bias
}

# Fingers of a tail of n x IREF at the bias's density
proc speed::tail_fingers {bias n} {
    variable iref
    set tail_finger [dict get $bias f]
    set width [expr {$n * $iref * 1e3 / [dict get $bias j]}]
    set count [expr {round($width / $tail_finger)}]
    if {$count < 1 || abs($count * $tail_finger - $width) > 1e-6} {
        error [format "speed: a tail of %g x IREF at %g mA/um is %g um, no whole count\
            of %g um fingers" $n [dict get $bias j] $width $tail_finger]
    }
    return $count
}

# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

proc speed::mos {name d g s b model width count length} {
    format "%s %s %s %s %s %s w=%gu l=%gu m=%d" $name $d $g $s $b $model $width $length $count
}

# Latch devices on the given nets, names ending in suffix
proc speed::latch_lines {devices suffix dp dn ckp ckn qp qn} {
    variable length
    lassign [dict get $devices ck] ckw ckm
    lassign [dict get $devices d] dw dm
    lassign [dict get $devices q] qw qm
    lassign [dict get $devices p] pw pm
    set sd SD$suffix
    set sq SQ$suffix
    set lines {}
    lappend lines [mos XMCKP$suffix $sd $ckp VSS VSS sg13_lv_nmos $ckw $ckm $length]
    lappend lines [mos XMCKN$suffix $sq $ckn VSS VSS sg13_lv_nmos $ckw $ckm $length]
    lappend lines [mos XMDP$suffix $qn $dp $sd VSS sg13_lv_nmos $dw $dm $length]
    lappend lines [mos XMDN$suffix $qp $dn $sd VSS sg13_lv_nmos $dw $dm $length]
    lappend lines [mos XMQP$suffix $qp $qn $sq VSS sg13_lv_nmos $qw $qm $length]
    lappend lines [mos XMQN$suffix $qn $qp $sq VSS sg13_lv_nmos $qw $qm $length]
    lappend lines [mos XLP$suffix $qp VSS VDD VDD sg13_lv_pmos $pw $pm [dict get $devices lp]]
    lappend lines [mos XLN$suffix $qn VSS VDD VDD sg13_lv_pmos $pw $pm [dict get $devices lp]]
    if {[llength [dict get $devices r]] == 2} {
        lassign [dict get $devices r] rw rl
        lappend lines [format "XRP%s VDD %s VDD rppd w=%gu l=%gu" $suffix $qp $rw $rl]
        lappend lines [format "XRN%s VDD %s VDD rppd w=%gu l=%gu" $suffix $qn $rw $rl]
    }
    return $lines
}

# Master transparent while CKN is high, fed from the slave inverted
proc speed::divider_cdl {devices} {
    set text ".SUBCKT cml_div2_x1 CKP CKN QP QN VDD VSS VBIAS\n"
    append text [join [latch_lines $devices M QN QP CKN CKP MP MN] \n] \n
    append text [join [latch_lines $devices S MP MN CKP CKN QP QN] \n] \n
    append text ".ENDS\n"
}

proc speed::driver_cdl {driver bias} {
    variable length
    set stages [dict get $driver stages]
    set text ".SUBCKT cml_buf_x1 AP AN YP YN VDD VSS VBIAS\n"
    set inputs {AP AN}
    set index 0
    foreach stage $stages {
        incr index
        if {$index == [llength $stages]} {
            set outputs {YP YN}
        } else {
            set outputs [list S${index}P S${index}N]
        }
        lassign $inputs inp inn
        lassign $outputs outp outn
        set fw [dict get $stage f]
        set count [dict get $stage m]
        set tail [tail_fingers $bias [dict get $stage t]]
        append text [mos XM${index}P $outn $inp T$index VSS sg13_lv_nmos $fw $count $length] \n
        append text [mos XM${index}N $outp $inn T$index VSS sg13_lv_nmos $fw $count $length] \n
        append text [format "XR%dP VDD %s VSS rppd w=%gu l=%gu" $index $outn \
            [dict get $stage w] [dict get $stage r]] \n
        append text [format "XR%dN VDD %s VSS rppd w=%gu l=%gu" $index $outp \
            [dict get $stage w] [dict get $stage r]] \n
        append text [mos XT$index T$index VBIAS VSS VSS sg13_lv_nmos [dict get $bias f] $tail \
            [dict get $bias l]] \n
        set inputs $outputs
    }
    append text ".ENDS\n"
}

# The reference with its drain shift, the rail filter and MOS capacitor
# of cml_bias as drawn
proc speed::bias_cdl {bias} {
    variable shift_width
    set text ".SUBCKT cml_bias IREF VDD VSS VBIAS\n"
    set reference [tail_fingers $bias 1]
    if {[dict get $bias s] > 0} {
        append text [mos XMREF REFD IREF VSS VSS sg13_lv_nmos [dict get $bias f] $reference \
            [dict get $bias l]] \n
        set pieces [dict get $bias n]
        set from IREF
        for {set piece 1} {$piece <= $pieces} {incr piece} {
            set to [expr {$piece == $pieces ? "REFD" : "RSH$piece"}]
            set name [expr {$pieces == 1 ? "XRSH" : "XRSH$piece"}]
            append text [format "%s %s %s VSS rppd w=%gu l=%gu" $name $from $to $shift_width \
                [dict get $bias s]] \n
            set from $to
        }
    } else {
        append text [mos XMREF IREF IREF VSS VSS sg13_lv_nmos [dict get $bias f] $reference \
            [dict get $bias l]] \n
    }
    append text "XRF IREF VBIAS VSS rppd w=0.5u l=13.2u\n"
    append text "XMCAP VSS VBIAS VSS VSS sg13_lv_nmos w=3.2u l=2.2u m=2\n"
    append text ".ENDS\n"
}

# ----------------------------------------------------------------------
# Flat netlists with parasitics
# ----------------------------------------------------------------------

# Subcircuits of CDL text: dict name -> {ports list lines list}
proc speed::parse_cdl {text} {
    set cells [dict create]
    set current ""
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            if {$current ne ""} {
                error "speed: CDL line $count opens a subcircuit inside $current"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                error "speed: CDL line $count: subcircuit without a name"
            }
            dict set cells $current [dict create ports [lrange $words 2 end] lines {}]
        } elseif {$first eq ".ENDS"} {
            if {$current eq ""} {
                error "speed: CDL line $count closes no subcircuit"
            }
            set current ""
        } elseif {$first eq ".INCLUDE" || $first eq ".END"} {
            continue
        } elseif {[string match +* $line]} {
            error "speed: CDL line $count: continuation lines are not read"
        } else {
            if {$current eq ""} {
                error "speed: CDL line $count lies outside a subcircuit: '$line'"
            }
            dict with cells $current {
                lappend lines $words
            }
        }
    }
    if {$current ne ""} {
        error "speed: subcircuit $current is not closed"
    }
    return $cells
}

# Devices of an instance, flattened: a list of dicts {name model nodes
# params}.  Nets of the cell's ports take the instance's nets, and every
# other net becomes PREFIX_NET.
proc speed::flatten {cells cell nets prefix} {
    if {![dict exists $cells $cell]} {
        error "speed: no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "speed: $cell has [llength $ports] ports, given [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map [string toupper $port] $net
    }
    set devices {}
    foreach words [dict get $cells $cell lines] {
        set name [lindex $words 0]
        set params [dict create]
        set rest [lrange $words 1 end]
        while {[llength $rest] > 0 && [string first = [lindex $rest end]] >= 0} {
            set pair [split [lindex $rest end] =]
            dict set params [string tolower [lindex $pair 0]] [lindex $pair 1]
            set rest [lrange $rest 0 end-1]
        }
        set model [lindex $rest end]
        set nodes {}
        foreach node [lrange $rest 0 end-1] {
            set key [string toupper $node]
            if {[dict exists $map $key]} {
                lappend nodes [dict get $map $key]
            } elseif {$key in {0 VSS VDD}} {
                error "speed: $cell uses $node, which is not one of its ports"
            } else {
                lappend nodes ${prefix}_$node
            }
        }
        set flat ${prefix}_[string range $name 1 end]
        if {[dict exists $cells $model]} {
            lappend devices {*}[flatten $cells $model $nodes $flat]
            continue
        }
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                if {[llength $nodes] != 4} {
                    error "speed: $name of $cell has [llength $nodes] nodes, expected 4"
                }
            }
            rppd {
                if {[llength $nodes] != 3} {
                    error "speed: $name of $cell has [llength $nodes] nodes, expected 3"
                }
            }
            default {
                error "speed: $name of $cell is a $model, which the study does not know"
            }
        }
        lappend devices [dict create name X$flat model $model nodes $nodes params $params]
    }
    return $devices
}

# A length or width parameter in um: 1.5u or 1.5e-6
proc speed::microns {value} {
    if {[regexp {^([-+0-9.eE]+)u$} $value -> number] && [regexp $figures::number $number]} {
        return [expr {double($number)}]
    }
    if {[regexp $figures::number $value]} {
        return [expr {$value * 1e6}]
    }
    error "speed: garbled size '$value'"
}

# Width of a MOS device in um, finger width times m
proc speed::mos_width {device} {
    set params [dict get $device params]
    set count 1
    if {[dict exists $params m]} {
        set count [dict get $params m]
        if {![string is integer -strict $count] || $count < 1} {
            error "speed: [dict get $device name] has m=$count"
        }
    }
    expr {[microns [dict get $params w]] * $count}
}

# Netlist lines of flat devices: MOS with junction areas and perimeters,
# then a wiring capacitor on every net that is no rail, and extra
# capacitance on nets given as net -> F
proc speed::parasitic_lines {devices {extra {}}} {
    variable junction
    variable perimeter
    variable node_cap
    variable width_cap
    variable rails
    set lines {}
    set widths [dict create]
    foreach device $devices {
        set name  [dict get $device name]
        set model [dict get $device model]
        set nodes [dict get $device nodes]
        set params [dict get $device params]
        if {$model eq "rppd"} {
            foreach node $nodes {
                touch widths $node
            }
            lappend lines [format "%s %s %s w=%s l=%s" $name [join $nodes] $model \
                [dict get $params w] [dict get $params l]]
            continue
        }
        set finger [microns [dict get $params w]]
        set width [mos_width $device]
        set area [expr {$junction * $finger}]
        set edge [expr {$finger + $perimeter}]
        set count [expr {round($width / $finger)}]
        lappend lines [format "%s %s %s w=%gu l=%s m=%d ad=%gp as=%gp pd=%gu ps=%gu" \
            $name [join $nodes] $model $finger [dict get $params l] $count $area $area \
            $edge $edge]
        foreach node [lsort -unique [lrange $nodes 0 2]] {
            if {![dict exists $widths $node]} {
                dict set widths $node 0.0
            }
            dict set widths $node [expr {[dict get $widths $node] + $width}]
        }
        touch widths [lindex $nodes 3]
    }
    foreach node [lsort [dict keys $widths]] {
        if {[string toupper $node] in $rails} {
            continue
        }
        set cap [expr {$node_cap + $width_cap * [dict get $widths $node]}]
        if {[dict exists $extra $node]} {
            set cap [expr {$cap + [dict get $extra $node]}]
        }
        lappend lines [format "CW_%s %s 0 %.4gf" $node $node [expr {$cap * 1e15}]]
    }
    foreach node [dict keys $extra] {
        if {![dict exists $widths $node]} {
            error "speed: extra capacitance on $node, which no device touches"
        }
    }
    return $lines
}

proc speed::touch {name node} {
    upvar 1 $name widths
    if {![dict exists $widths $node]} {
        dict set widths $node 0.0
    }
}

# Meters on device terminals: each {device terminal} moves that terminal
# to NET_M and puts VM_DEVICE from NET to NET_M, so that its current is
# the current into the terminal
proc speed::meter {devices meters} {
    set lines {}
    foreach pair $meters {
        lassign $pair target terminal
        set index [lsearch -exact [lmap device $devices {dict get $device name}] $target]
        if {$index < 0} {
            error "speed: no device $target to meter"
        }
        set device [lindex $devices $index]
        set position [lsearch -exact {d g s b} $terminal]
        if {$position < 0} {
            error "speed: terminal '$terminal' is none of d g s b"
        }
        set net [lindex [dict get $device nodes] $position]
        set metered ${net}_M[string range $target 1 end]
        dict set device nodes [lreplace [dict get $device nodes] $position $position $metered]
        lset devices $index $device
        lappend lines "VM[string range $target 1 end] $net $metered 0"
    }
    list $devices $lines
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Cells of the extracted divider that the calibration reproduces
proc speed::calibration_cells {} {
    variable root
    set handle [open [file join $root bench speed_calibration.cdl]]
    set text [read $handle]
    close $handle
    parse_cdl $text
}

# Cells of a candidate: latch devices, driver and bias
proc speed::candidate_cells {devices driver bias} {
    parse_cdl [divider_cdl $devices][driver_cdl $driver $bias][bias_cdl $bias]
}

# Devices of the divider bench: bias, driver, divider and, when loaded,
# the next driver with a divider's clock pair on each of its outputs
proc speed::divider_devices {cells} {
    variable loaded
    variable clock
    set devices {}
    lappend devices {*}[flatten $cells cml_bias {IREF VDDK VSS VBIAS} bias]
    if {$clock eq "buf"} {
        lappend devices {*}[flatten $cells cml_buf_x1 {AP AN CKP CKN VDDK VSS VBIAS} buf]
    }
    lappend devices {*}[flatten $cells cml_div2_x1 {CKP CKN QP QN VDD VSS VBIAS} div]
    if {$loaded} {
        lappend devices {*}[flatten $cells cml_buf_x1 {QP QN NP NN VDDK VSS VBIAS} next]
        set clock_device [lindex [lmap device $devices {
            if {[dict get $device name] eq "Xdiv_MCKPS"} {set device} else continue
        }] 0]
        foreach output {NP NN} side {A B} {
            foreach copy {1 2} {
                set load [dict replace $clock_device name XLOAD$side$copy \
                    nodes [list VLOAD $output VSS VSS]]
                lappend devices $load
            }
        }
    }
    return $devices
}

# Divider clocked through the driver from a data-class sine at rate
proc speed::divider_deck {cells corner temp rate drive} {
    variable clock_cap
    variable run_periods
    variable steps
    variable load_drain
    set vdd [dict get $lat_study::corners $corner vdd]
    lassign $drive swing drop
    set centre [expr {$vdd - $drop - $swing / 2.0}]
    set amplitude [expr {$swing / 2.0}]

    set text [lat_study::header $corner $temp "speed_study divider [format %.6g $rate]"]
    append text "Vsupply VDD 0 {vdd}\nVdriver VDDK 0 {vdd}\nVground VSS 0 0\n"
    append text "Vload VLOAD 0 $load_drain\n"
    append text "Iref VDDK IREF 100u\n"
    if {$speed::clock eq "buf"} {
        append text "Vap AP 0 SIN($centre $amplitude $rate 0 0 0)\n"
        append text "Van AN 0 SIN($centre $amplitude $rate 0 0 180)\n"
    } else {
        set amplitude [expr {$speed::ideal_swing / 2.0}]
        set centre [expr {$vdd - $amplitude}]
        append text "Vckp CKP 0 SIN($centre $amplitude $rate 0 0 0)\n"
        append text "Vckn CKN 0 SIN($centre $amplitude $rate 0 0 180)\n"
    }
    set devices [divider_devices $cells]
    append text [join [parasitic_lines $devices [dict create CKP $clock_cap CKN $clock_cap]] \n] \n

    # the current source into the unbiased reference leaves the first
    # Newton step singular without a start
    append text ".nodeset v(iref)=0.75 v(vbias)=0.75\n"
    append text ".ic v(qp)=$vdd v(qn)=[expr {$vdd - 0.3}]\n"
    set stop [expr {$run_periods / $rate}]
    set step [expr {1.0 / ($rate * $steps)}]
    append text ".control\nset num_threads=1\nset rndseed=1\nset wr_singlescale\n"
    append text "set wr_vecnames\noption numdgt=9\n"
    append text "tran [expr {$step / 2}] $stop 0 $step\n"
    append text "let idd = 0 - i(vsupply)\n"
    append text "wrdata wave.txt v(qp) v(qn) v(ckp) v(ckn) idd\n"
    append text ".endc\n.end\n"
}

# Divider with both clock pins held at the clock class's mid level
proc speed::free_deck {cells corner temp} {
    variable clock_cap
    variable free_level
    variable free_stop
    variable free_step
    set vdd [dict get $lat_study::corners $corner vdd]
    set text [lat_study::header $corner $temp "speed_study free run"]
    append text "Vsupply VDD 0 {vdd}\nVground VSS 0 0\n"
    append text "Vckp CKP 0 [expr {$vdd - $free_level}]\n"
    append text "Vckn CKN 0 [expr {$vdd - $free_level}]\n"
    set devices [flatten $cells cml_div2_x1 {CKP CKN QP QN VDD VSS VBIAS} div]
    append text [join [parasitic_lines $devices] \n] \n
    append text ".ic v(qp)=$vdd v(qn)=[expr {$vdd - 0.3}] v(div_mp)=$vdd v(div_mn)=$vdd\n"
    append text ".control\nset num_threads=1\nset rndseed=1\nset wr_singlescale\n"
    append text "set wr_vecnames\noption numdgt=9\n"
    append text "tran $free_step $free_stop 0 $free_step\n"
    append text "let idd = 0 - i(vsupply)\n"
    append text "wrdata wave.txt v(qp) v(qn) idd\n"
    append text ".endc\n.end\n"
}

# DC levels of the driver at each input extreme and temperature, AP high.
# Meters read each tail and each pair device.
proc speed::driver_deck {cells corner temps} {
    variable driver_inputs
    set vdd [dict get $lat_study::corners $corner vdd]
    set text [lat_study::header $corner [lindex $temps 0] "speed_study driver levels"]
    append text "Vsupply VDDK 0 {vdd}\nViref VDDI 0 {vdd}\nVground VSS 0 0\n"
    append text "Iref VDDI IREF 100u\n"
    append text "Vap AP 0 {vdd}\nVan AN 0 {vdd - 0.5}\n"
    set devices [flatten $cells cml_bias {IREF VDDK VSS VBIAS} bias]
    lappend devices {*}[flatten $cells cml_buf_x1 {AP AN YP YN VDDK VSS VBIAS} buf]
    set meters {}
    set stages 0
    foreach device $devices {
        set name [dict get $device name]
        if {[regexp {^Xbuf_(T|M)(\d)(P|N)?$} $name -> kind index side]} {
            lappend meters [list $name d]
            set stages [expr {max($stages, $index)}]
        }
    }
    lassign [meter $devices $meters] devices meter_lines
    set reference_drain iref
    foreach device $devices {
        if {[dict get $device name] eq "Xbias_MREF"} {
            set reference_drain [lindex [dict get $device nodes] 0]
        }
    }
    append text [join [parasitic_lines $devices] \n] \n
    append text [join $meter_lines \n] \n
    append text ".nodeset v(iref)=0.75 v(vbias)=0.75\n"
    append text ".control\nset num_threads=1\n"

    set currents {}
    for {set index 1} {$index <= $stages} {incr index} {
        lappend currents t$index buf_t$index m${index}p buf_m${index}p m${index}n buf_m${index}n
    }
    foreach temp $temps {
        append text "option temp=$temp\n"
        set condition 0
        foreach input $driver_inputs {
            lassign $input swing drop
            append text [format "alter vap dc = %.4f\n" [expr {$vdd - $drop}]]
            append text [format "alter van dc = %.4f\n" [expr {$vdd - $drop - $swing}]]
            append text "op\n"
            set fields {}
            foreach node {vddk yp yn vbias iref} {
                append text "let r_$node = v($node)\n"
                lappend fields "\$&r_$node"
            }
            append text "let r_refd = v($reference_drain)\n"
            lappend fields "\$&r_refd"
            append text "let r_iref = i(viref)\n"
            append text "let r_idd = 0 - i(vsupply)\n"
            lappend fields "\$&r_iref" "\$&r_idd"
            foreach {key meter} $currents {
                append text "let r_$key = i(vm$meter)\n"
                lappend fields "\$&r_$key"
            }
            append text "echo \"speed driver $temp $condition $stages [join $fields]\"\n"
            append text "destroy all\n"
            incr condition
        }
    }
    append text ".endc\n.end\n"
}

# Tails of copy_count x IREF at each of copy_drains (V) beside the bias
proc speed::copy_deck {cells bias corner temps} {
    variable copy_drains
    variable copy_count
    set text [lat_study::header $corner [lindex $temps 0] "speed_study tail copy"]
    append text "Vsupply VDDK 0 {vdd}\nViref VDDI 0 {vdd}\nVground VSS 0 0\n"
    append text "Iref VDDI IREF 100u\n"
    set devices [flatten $cells cml_bias {IREF VDDK VSS VBIAS} bias]
    set fingers [tail_fingers $bias $copy_count]
    set index 0
    foreach drain $copy_drains {
        append text "VD$index D$index 0 $drain\n"
        append text [mos XTC$index D$index VBIAS VSS VSS sg13_lv_nmos [dict get $bias f] $fingers \
            [dict get $bias l]] \n
        incr index
    }
    append text [join [parasitic_lines $devices] \n] \n
    append text ".nodeset v(iref)=0.75 v(vbias)=0.75\n"
    append text ".control\nset num_threads=1\n"
    foreach temp $temps {
        append text "option temp=$temp\nop\n"
        set fields {}
        for {set k 0} {$k < $index} {incr k} {
            append text "let r_$k = 100 * (i(vd$k) / ($copy_count * i(viref)) - 1)\n"
            lappend fields "\$&r_$k"
        }
        append text "let r_bias = v(vbias)\n"
        append text "echo \"speed copy $temp \$&r_bias [join $fields]\"\n"
        append text "destroy all\n"
    }
    append text ".endc\n.end\n"
}

# Rows of the copy deck: dict temp -> {vbias errors}
proc speed::parse_copy {text temps} {
    variable copy_drains
    lat_study::refuse_errors $text
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^speed copy\s} $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 2 end]
        if {[llength $fields] != 2 + [llength $copy_drains]} {
            error "speed: copy line garbled: '$line'"
        }
        foreach value $fields {
            if {![regexp $figures::number $value]} {
                error "speed: copy line garbled: '$line'"
            }
        }
        dict set result [expr {int([lindex $fields 0])}] [lrange $fields 1 end]
    }
    foreach temp $temps {
        if {![dict exists $result $temp]} {
            error "speed: no copy figures at $temp C"
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Driver figures
# ----------------------------------------------------------------------

# Rows of the driver deck: dict temp -> condition -> values
proc speed::parse_driver {text temps} {
    variable driver_inputs
    lat_study::refuse_errors $text
    set result [dict create]
    set count 0
    foreach line [split $text \n] {
        incr count
        if {![regexp {^speed driver\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        foreach value [lrange $fields 2 end] {
            if {![regexp $figures::number $value]} {
                error "speed: driver line $count garbled: '$line'"
            }
        }
        lassign $fields - - temp condition stages
        if {![string is integer -strict $stages] || $stages < 1 || $stages > 2} {
            error "speed: driver line $count garbled: '$line'"
        }
        set names {vdd yp yn vbias vgate refd iref idd}
        for {set index 1} {$index <= $stages} {incr index} {
            lappend names t$index m${index}p m${index}n
        }
        if {[llength $fields] != 5 + [llength $names]} {
            error "speed: driver line $count garbled: '$line'"
        }
        set row [dict create stages $stages]
        foreach name $names value [lrange $fields 5 end] {
            dict set row $name [expr {double($value)}]
        }
        set temp [expr {int($temp)}]
        if {[dict exists $result $temp $condition]} {
            error "speed: driver line $count repeats condition $condition at $temp C"
        }
        dict set result $temp $condition $row
    }
    foreach temp $temps {
        for {set condition 0} {$condition < [llength $driver_inputs]} {incr condition} {
            if {![dict exists $result $temp $condition]} {
                error "speed: no driver levels at $temp C, condition $condition"
            }
        }
    }
    return $result
}

# Worst figures of one temperature's conditions.  Tail errors are against
# n x the measured IREF; the share is the first pair's on side, the off
# share the last pair's off side.
proc speed::driver_figures {conditions driver} {
    set stages [dict get $driver stages]
    set worst [dict create]
    foreach name {swing_min swing_max voh copy_low copy_high share off idd headroom refd} {
        dict set worst $name ""
    }
    dict for {condition row} $conditions {
        set count [dict get $row stages]
        if {$count != [llength $stages]} {
            error "speed: driver levels of $count stages for a driver of [llength $stages]"
        }
        set vdd [dict get $row vdd]
        set value(swing_min) [expr {1e3 * ([dict get $row yp] - [dict get $row yn])}]
        set value(swing_max) $value(swing_min)
        set value(voh) [expr {1e3 * ($vdd - [dict get $row yp])}]
        set iref [expr {abs([dict get $row iref])}]
        set errors {}
        for {set index 1} {$index <= $count} {incr index} {
            set n [dict get [lindex $stages $index-1] t]
            lappend errors [expr {100 * ([dict get $row t$index] / ($n * $iref) - 1)}]
        }
        set value(copy_low) [tcl::mathfunc::min {*}$errors]
        set value(copy_high) [tcl::mathfunc::max {*}$errors]
        set on [dict get $row m1p]
        set value(share) [expr {100 * $on / ($on + [dict get $row m1n])}]
        set value(off) [expr {100 * [dict get $row m${count}n] / \
            ([dict get $row m${count}p] + [dict get $row m${count}n])}]
        set value(idd) [expr {1e3 * [dict get $row idd]}]
        set value(headroom) [expr {1e3 * ($vdd - [dict get $row vbias])}]
        set value(refd) [expr {1e3 * [dict get $row refd]}]
        foreach {name sense} {swing_min least swing_max greatest voh greatest copy_low least
                copy_high greatest share least off greatest idd greatest headroom least
                refd least} {
            set old [dict get $worst $name]
            if {$old eq "" || ($sense eq "least" && $value($name) < $old) || \
                    ($sense eq "greatest" && $value($name) > $old)} {
                dict set worst $name $value($name)
            }
        }
    }
    return $worst
}

# Misses of the driver's worst figures, a list of words
proc speed::driver_misses {figures} {
    variable driver_limits
    dict with driver_limits {}
    set misses {}
    foreach {name test words} [list \
            swing_min {$value < $swing_min} "swing under $swing_min mV" \
            swing_max {$value > $swing_max} "swing over $swing_max mV" \
            voh       {$value > $voh}       "VOH drop over $voh mV" \
            copy_low  {$value < -$copy}     "tail copies under -$copy %" \
            copy_high {$value > $copy}      "tail copies over $copy %" \
            share     {$value < $share}     "input moves under $share % of the first tail" \
            idd       {$value > $idd}       "IDD over $idd mA" \
            headroom  {$value < $headroom}  "bias headroom under $headroom mV"] {
        set value [dict get $figures $name]
        if {$value eq ""} {
            lappend misses "no $name"
        } elseif $test {
            lappend misses $words
        }
    }
    return $misses
}

# ----------------------------------------------------------------------
# Division and free run
# ----------------------------------------------------------------------

# Divider runs at the rates, each judged by lat_study::divides with the
# data-class floor: a list of results in the order of the rates
proc speed::divide_rates {cells corner temp rates drive} {
    dict get [divide_many [list [list one $cells]] $corner $temp $rates $drive] one
}

# The same for several candidates {name cells} in one batch: dict name ->
# results
proc speed::divide_many {combinations corner temp rates drive} {
    set job_list {}
    foreach combination $combinations {
        lassign $combination name cells
        foreach rate $rates {
            lappend job_list [list [list $name [format %.9g $rate]] \
                [divider_deck $cells $corner $temp $rate $drive]]
        }
    }
    set results [lat_study::run_all $job_list]
    set vdd [dict get $lat_study::corners $corner vdd]
    set table [dict create]
    set failures {}
    foreach combination $combinations {
        set name [lindex $combination 0]
        set list {}
        foreach rate $rates {
            lassign [dict get $results [list $name [format %.9g $rate]]] status output folder
            if {[catch {
                if {$status} {
                    error "speed: ngspice failed"
                }
                lat_study::refuse_errors $output
                lassign [lat_study::read_columns [file join $folder wave.txt] \
                    {v(qp) v(qn) v(ckp) v(ckn) idd}] times qp qn ckp ckn idd
                set result [lat_study::divides $times $qp $qn $rate]
                set start [expr {[lindex $times end] - 2.0 * $lat_study::periods / $rate}]
                dict set result clock [lat_study::clock_levels $times $ckp $ckn $start $vdd]
                dict set result idd [expr {1e3 * [lat_study::average $times $idd $start]}]
                dict set result rate $rate
                lappend list $result
            } message]} {
                lappend failures "$name, [format %.4g [expr {$rate / 1e9}]] GHz at $corner\
                    $temp C: $message, output in $folder"
                continue
            }
            file delete -force $folder
        }
        dict set table $name $list
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $table
}

# Self-oscillation frequency in GHz, or none when the free run settles
# under the least swing over its second half
proc speed::free_result {times qp qn} {
    variable free_swing
    set end [lindex $times end]
    set half [expr {$end / 2.0}]
    set inside_p {}
    set inside_n {}
    set late_times {}
    set difference {}
    foreach time $times p $qp n $qn {
        if {$time >= $half} {
            lappend inside_p $p
            lappend inside_n $n
            lappend late_times $time
            lappend difference [expr {$p - $n}]
        }
    }
    if {[llength $late_times] < 2} {
        error "speed: free run has no points in its second half"
    }
    set swing [expr {min([tcl::mathfunc::max {*}$inside_p] - [tcl::mathfunc::min {*}$inside_p], \
        [tcl::mathfunc::max {*}$inside_n] - [tcl::mathfunc::min {*}$inside_n])}]
    set crossings [lat_study::rising $late_times $difference]
    if {$swing < $free_swing || [llength $crossings] < 3} {
        return [dict create sof none swing [expr {1e3 * $swing}]]
    }
    set span [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    set sof [expr {([llength $crossings] - 1) / $span / 1e9}]
    dict create sof $sof swing [expr {1e3 * $swing}]
}

proc speed::free_run {cells corner temp} {
    set results [lat_study::run_all [list [list free [free_deck $cells $corner $temp]]]]
    lassign [dict get $results free] status output folder
    if {$status} {
        error "speed: ngspice failed on the free run, output in $folder"
    }
    lat_study::refuse_errors $output
    lassign [lat_study::read_columns [file join $folder wave.txt] {v(qp) v(qn) idd}] \
        times qp qn idd
    set result [free_result $times $qp $qn]
    file delete -force $folder
    return $result
}

# Range search from start, each edge to the resolution of char.tcl
proc speed::range {cells corner temp start drive} {
    variable grid
    lassign $grid low high
    if {![string is integer -strict $low] || ![string is integer -strict $high] || \
            $low > 0 || $high < 0} {
        error "speed: grid '$grid' needs whole exponents LOW <= 0 <= HIGH"
    }
    set runner [list speed::search_runner $cells $corner $temp $drive]
    char::search $runner speed::search_judge $start $low $high $char::ratio $char::steps
}

proc speed::search_runner {cells corner temp drive rates} {
    divide_rates $cells $corner $temp $rates $drive
}

proc speed::search_judge {result rate} {
    return $result
}

# ----------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------

# Upper edge of the present cells against the extracted divider's: dict
# of corner -> {edge measured error within}.  The extracted runs had no
# load on the divider's outputs and a 250 mV drive.
proc speed::calibration_check {edges} {
    variable calibration
    variable calibration_limit
    set table [dict create]
    dict for {corner entry} $calibration {
        if {![dict exists $edges $corner]} {
            error "speed: no calibration edge at $corner"
        }
        set measured [dict get $edges $corner]
        set extracted [dict get $entry edge]
        set error [expr {$measured / $extracted - 1}]
        dict set table $corner [dict create extracted $extracted measured $measured \
            error [expr {100 * $error}] within [expr {abs($error) <= $calibration_limit}]]
    }
    return $table
}

proc speed::calibrate {} {
    variable calibration
    variable calibration_drive
    variable loaded
    set loaded 0
    set cells [calibration_cells]
    set edges [dict create]
    set records [dict create]
    dict for {corner entry} $calibration {
        set temp [dict get $entry temp]
        set start [expr {[dict get $entry edge] / 2.0}]
        set search [range $cells $corner $temp $start $calibration_drive]
        set upper [dict get $search edges upper]
        if {![dict get $upper found]} {
            error "speed: calibration at $corner found no upper edge inside the grid"
        }
        dict set edges $corner [dict get $upper inside]
        dict set records $corner $search
    }
    list [calibration_check $edges] $records
}

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

proc speed::report_calibration {table} {
    puts [format "%-8s %12s %12s %8s  %s" corner extracted study error within]
    dict for {corner row} $table {
        puts [format "%-8s %8.4g GHz %8.4g GHz %7.1f%%  %s" $corner \
            [expr {[dict get $row extracted] / 1e9}] [expr {[dict get $row measured] / 1e9}] \
            [dict get $row error] [expr {[dict get $row within] ? "yes" : "no"}]]
    }
}

proc speed::report_search {search} {
    foreach record [dict get $search records] {
        puts [format "  %8.4g GHz  divides %d  swing %6.1f mV  clock %6.1f mV, high %6.1f mV down\
            %s" [expr {[dict get $record rate] / 1e9}] [dict get $record divides] \
            [dict get $record swing_min] [dict get $record clock swing] \
            [dict get $record clock high_drop] [dict get $record reason]]
    }
    foreach side {lower upper} {
        set edge [dict get $search edges $side]
        if {[dict get $edge found]} {
            puts [format "  %s edge %.4g GHz (next rate out %.4g GHz)" $side \
                [expr {[dict get $edge inside] / 1e9}] [expr {[dict get $edge outside] / 1e9}]]
        } else {
            puts [format "  %s edge beyond the grid, %.4g GHz divides" $side \
                [expr {[dict get $edge inside] / 1e9}]]
        }
    }
}

proc speed::report_driver {name table} {
    puts [format "%-34s %-7s %5s %7s %7s %6s %7s %7s %6s %6s %6s %8s %6s  %s" driver corner temp \
        swing_lo swing_hi voh copy_lo copy_hi share off idd headroom refd misses]
    dict for {corner temps} $table {
        dict for {temp figures} $temps {
            set cells {}
            foreach {key format} {swing_min %7.1f swing_max %7.1f voh %6.1f copy_low %7.1f
                    copy_high %7.1f share %6.1f off %6.2f idd %6.3f headroom %8.1f refd %6.1f} {
                lappend cells [format $format [dict get $figures $key]]
            }
            puts [format "%-34s %-7s %5s %s  %s" $name $corner $temp [join $cells " "] \
                [join [driver_misses $figures] ", "]]
        }
    }
}

proc speed::report_rates {name results corner temp} {
    foreach result $results {
        puts [format "%-40s %-7s %4s %7.3g GHz  divides %d  swing %6.1f mV  clock %6.1f mV,\
            high %6.1f mV down  idd %6.3f mA  %s" $name $corner $temp \
            [expr {[dict get $result rate] / 1e9}] [dict get $result divides] \
            [dict get $result swing_min] [dict get $result clock swing] \
            [dict get $result clock high_drop] [dict get $result idd] [dict get $result reason]]
    }
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc speed::usage {} {
    return "speed: usage: speed_study.tcl calibrate ?-j N?\n\
        speed_study.tcl levels ?-j N? LATCH ...\n\
        speed_study.tcl driver ?-j N? ?-bias BIAS? DRIVER ...\n\
        speed_study.tcl copy ?-j N? ?-bias BIAS? ?BIAS ...?\n\
        speed_study.tcl divider ?-j N? ?-bias BIAS? ?-corner C? ?-temp T? ?-rate HZ,...?\
        ?-drive SWING,DROP? ?-unloaded? ?-ideal? LATCH ... DRIVER ...\n\
        speed_study.tcl range ?-j N? ?-bias BIAS? ?-grid LOW,HIGH? -corner C -temp T -start HZ\
        LATCH DRIVER\n\
        speed_study.tcl free ?-j N? -corner C -temp T LATCH"
}

proc speed::main {arguments} {
    variable rate
    variable drive
    variable loaded
    variable bias_default
    if {[catch {
        set arguments [lassign $arguments mode]
        if {$mode ni {calibrate levels driver copy divider range free}} {
            error [usage]
        }
        set settings [dict create corner slow temp 125 rates [list $rate] drive $drive \
            bias_text $bias_default start ""]
        set words {}
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments word]
            if {[string index $word 0] ne "-"} {
                lappend words $word
                continue
            }
            if {$word eq "-unloaded"} {
                set loaded 0
                continue
            }
            if {$word eq "-ideal"} {
                set speed::clock ideal
                continue
            }
            if {[llength $arguments] == 0} {
                error "speed: option $word needs a value"
            }
            set arguments [lassign $arguments value]
            switch -- $word {
                -j {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "speed: -j needs a positive count, got '$value'"
                    }
                    set lat_study::jobs $value
                }
                -corner {
                    if {![dict exists $lat_study::corners $value]} {
                        error "speed: unknown corner '$value', expected typical or slow"
                    }
                    dict set settings corner $value
                }
                -temp {
                    if {![string is integer -strict $value]} {
                        error "speed: temperature '$value' is not a whole number"
                    }
                    dict set settings temp $value
                }
                -rate {
                    set rates {}
                    foreach item [split $value ,] {
                        if {![regexp $figures::number $item] || $item <= 0} {
                            error "speed: -rate needs positive rates in Hz, got '$item'"
                        }
                        lappend rates [expr {double($item)}]
                    }
                    dict set settings rates $rates
                }
                -start {
                    if {![regexp $figures::number $value] || $value <= 0} {
                        error "speed: -start needs a positive rate in Hz, got '$value'"
                    }
                    dict set settings start [expr {double($value)}]
                }
                -drive {
                    set pair [split $value ,]
                    if {[llength $pair] != 2 || ![regexp $figures::number [lindex $pair 0]] || \
                            ![regexp $figures::number [lindex $pair 1]]} {
                        error "speed: -drive needs SWING,DROP in V, got '$value'"
                    }
                    dict set settings drive $pair
                }
                -bias {
                    bias_candidate $value
                    dict set settings bias_text $value
                }
                -grid {
                    set pair [split $value ,]
                    if {[llength $pair] != 2} {
                        error "speed: -grid needs LOW,HIGH exponents, got '$value'"
                    }
                    set speed::grid $pair
                }
                default {
                    error "speed: unknown option '$word'"
                }
            }
        }
        set bias [bias_candidate [dict get $settings bias_text]]
        dict unset settings bias_text
        dict with settings {}

        switch -- $mode {
            calibrate {
                if {[llength $words] > 0} {
                    error "speed: calibrate takes no candidate"
                }
                lassign [calibrate] table records
                dict for {corner search} $records {
                    puts "calibration at $corner"
                    report_search $search
                }
                report_calibration $table
            }
            levels {
                if {[llength $words] == 0} {
                    error "speed: no latch candidate"
                }
                set candidates {}
                foreach word $words {
                    lappend candidates {*}[latch_candidates $word]
                }
                configure_levels
                set table [lat_study::levels $candidates [dict keys $lat_study::corners] \
                    $lat_study::temps]
                lat_study::report_levels $candidates $table
                puts ""
                lat_study::report_summary $candidates $table
                set passing {}
                foreach candidate $candidates {
                    set name [dict get $candidate name]
                    if {[dict get [lat_study::summary $table $name] misses] == 0} {
                        lappend passing $name
                    }
                }
                puts "passing: [llength $passing] of [llength $candidates]: [join $passing]"
            }
            driver {
                if {[llength $words] == 0} {
                    error "speed: no driver candidate"
                }
                set job_list {}
                set drivers {}
                foreach word $words {
                    foreach driver [driver_candidates $word] {
                        lappend drivers $driver
                        set cells [parse_cdl [driver_cdl $driver $bias][bias_cdl $bias]]
                        foreach corner_name [dict keys $lat_study::corners] {
                            lappend job_list [list [list [dict get $driver name] $corner_name] \
                                [driver_deck $cells $corner_name $lat_study::temps]]
                        }
                    }
                }
                set results [lat_study::run_all $job_list]
                set passing {}
                foreach driver $drivers {
                    set word [dict get $driver name]
                    set table [dict create]
                    foreach corner_name [dict keys $lat_study::corners] {
                        lassign [dict get $results [list $word $corner_name]] status output folder
                        if {$status} {
                            error "speed: ngspice failed on $word at $corner_name,\
                                output in $folder"
                        }
                        set rows [parse_driver $output $lat_study::temps]
                        foreach temp_value $lat_study::temps {
                            dict set table $corner_name $temp_value \
                                [driver_figures [dict get $rows $temp_value] $driver]
                        }
                        file delete -force $folder
                    }
                    report_driver "$word [dict get $bias name]" $table
                    set missed 0
                    dict for {corner_name temps} $table {
                        dict for {temp_value figures} $temps {
                            incr missed [llength [driver_misses $figures]]
                        }
                    }
                    if {$missed == 0} {
                        lappend passing $word
                    }
                }
                puts "passing: [llength $passing] of [llength $drivers]: [join $passing]"
            }
            copy {
                set biases [list $bias]
                foreach word $words {
                    lappend biases [bias_candidate $word]
                }
                set job_list {}
                foreach item $biases {
                    set cells [parse_cdl [bias_cdl $item]]
                    foreach corner_name [dict keys $lat_study::corners] {
                        lappend job_list [list [list [dict get $item name] $corner_name] \
                            [copy_deck $cells $item $corner_name $lat_study::temps]]
                    }
                }
                set results [lat_study::run_all $job_list]
                puts [format "%-20s %-7s %5s %7s  %s" bias corner temp vbias \
                    [join [lmap drain $speed::copy_drains {format %6s ${drain}V}]]]
                foreach item $biases {
                    foreach corner_name [dict keys $lat_study::corners] {
                        lassign [dict get $results [list [dict get $item name] $corner_name]] \
                            status output folder
                        if {$status} {
                            error "speed: ngspice failed on the copy run, output in $folder"
                        }
                        dict for {temp_value row} [parse_copy $output $lat_study::temps] {
                            puts [format "%-20s %-7s %5s %7.1f  %s" [dict get $item name] \
                                $corner_name $temp_value [expr {1e3 * [lindex $row 0]}] \
                                [join [lmap value [lrange $row 1 end] {format %6.1f $value}]]]
                        }
                        file delete -force $folder
                    }
                }
            }
            divider {
                set latches {}
                set drivers {}
                foreach word $words {
                    if {[string match ck* $word]} {
                        lappend latches {*}[latch_candidates $word]
                    } else {
                        lappend drivers {*}[driver_candidates $word]
                    }
                }
                if {[llength $latches] == 0 || [llength $drivers] == 0} {
                    error "speed: divider needs a latch and a driver"
                }
                set combinations {}
                foreach latch $latches {
                    set devices [latch_devices $latch]
                    foreach driver $drivers {
                        lappend combinations [list \
                            "[dict get $devices name] [dict get $driver name] [dict get $bias name]" \
                            [candidate_cells $devices $driver $bias]]
                    }
                }
                set table [divide_many $combinations $corner $temp $rates $drive]
                foreach combination $combinations {
                    set name [lindex $combination 0]
                    report_rates $name [dict get $table $name] $corner $temp
                }
            }
            range {
                if {[llength $words] != 2} {
                    error "speed: $mode needs one latch and one driver"
                }
                lassign $words latch_text driver_text
                set latches [latch_candidates $latch_text]
                if {[llength $latches] != 1} {
                    error "speed: $mode takes one latch, '$latch_text' gives [llength $latches]"
                }
                set devices [latch_devices [lindex $latches 0]]
                set driver [driver_candidate $driver_text]
                set cells [candidate_cells $devices $driver $bias]
                set name "[dict get $devices name] $driver_text [dict get $bias name]"
                if {$start eq ""} {
                    error "speed: range needs -start"
                }
                puts "range of $name at $corner $temp C"
                report_search [range $cells $corner $temp $start $drive]
            }
            free {
                if {[llength $words] != 1} {
                    error "speed: free needs one latch"
                }
                set latches [latch_candidates [lindex $words 0]]
                if {[llength $latches] != 1} {
                    error "speed: free takes one latch, '[lindex $words 0]' gives\
                        [llength $latches]"
                }
                set devices [latch_devices [lindex $latches 0]]
                set cells [parse_cdl [divider_cdl $devices]]
                set result [free_run $cells $corner $temp]
                set sof [dict get $result sof]
                if {$sof ne "none"} {
                    set sof [format "%.3f GHz" $sof]
                }
                puts [format "%-30s %-7s %4s  sof %s  swing %.1f mV" \
                    [dict get $devices name] $corner $temp $sof [dict get $result swing]]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

# Levels of the data class of 500 to 900 mV and the clock class with its
# high within 20 mV of VDD, fingers and rppd of the study
proc speed::configure_levels {} {
    set lat_study::clocks  {{0 0.65} {0 0.80} {0.02 0.65} {0.02 0.80}}
    set lat_study::datas   {{0 0.50} {0 0.90} {0.06 0.50} {0.06 0.90}}
    set lat_study::nominal {{0 0.725} {0 0.70}}
    set lat_study::share_swing 0.5
    dict set lat_study::limits swing_min 500
    dict set lat_study::limits swing_max 900
}

set lat_study::runs [file join $speed::root build speed_study]

if {[info script] eq $::argv0} {
    speed::main $::argv
}
