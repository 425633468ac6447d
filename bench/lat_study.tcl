# ----------------------------------------------------------------------
# lat_study.tcl
# Tail-less latch sizings against the level classes
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval lat_study {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # corner, model sections and supply
    variable corners {
        typical {mos mos_tt res res_typ vdd 1.20}
        slow    {mos mos_ss res res_wcs vdd 1.08}
    }
    variable temps {-40 27 125}

    # Clock and data levels, drop of the high below VDD and single-ended
    # swing in V.  Condition c is clock c / 4 with data c % 4, and the
    # last condition is the nominal one, which gives only the density.
    variable clocks  {{0 0.65} {0 0.80} {0.06 0.65} {0.06 0.80}}
    variable datas   {{0 0.25} {0 0.50} {0.06 0.25} {0.06 0.50}}
    variable nominal {{0 0.725} {0 0.375}}

    # Limits in mV, mA and percent; the data pair's share is judged at
    # the slow corner only
    variable limits {
        swing_min 250
        swing_max 500
        voh       60
        hold      60
        idd       1.5
        gain      1.0
        share     95
    }

    # data swing in V at which the data pair's share is taken
    variable share_swing 0.25

    # Devices: widest finger, NMOS length, default PMOS length and rppd
    # width in um
    variable finger      3.0
    variable length      0.13
    variable pmos_length 0.13
    variable rppd_width  0.5

    # Quasi-static phase sweep: 0 transparent, 1 hold, 2 hold against
    # opposing data
    variable step 0.05

    # Divider: input rate, output periods judged, run length in input
    # periods, steps in an input period and tolerances of period and phase
    variable rate          8e9
    variable periods       16
    variable run_periods   56
    variable steps         125
    variable period_limit  0.02
    variable phase_limit   0.02
    variable data_floor    250
    variable wiring        4e-15
    variable edge_share    0.2

    # Divider clocks: ideal sine or trapezoid (edges of edge_share of a
    # period) with its high at VDD, or cml_buf_x1 driven by a data-class
    # sine, swing and drop of the high in V.  The driver and its bias have
    # a supply of their own, so the current is the divider's.
    variable divider_clocks {
        ideal  {kind ideal  swing 0.65 drop 0}
        square {kind square swing 0.65 drop 0}
        buf250 {kind buf   swing 0.25 drop 0.06}
        buf500 {kind buf   swing 0.50 drop 0}
    }

    variable jobs 3

    # Parent folder of the run folders, and the last run's number, which
    # goes on across calls so that no call reuses a kept folder
    variable runs [file join $root build lat_study]
    variable serial 0
}

# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

# A candidate is written ck4-d12-q8-p6 with optional lp0.18 (PMOS length)
# and r3 (an rppd of that length beside each PMOS load), widths and
# lengths in um.  Each width is that of one device: ck of each clock
# device, d of each tracking device, q of each quad device, p of each
# load.  r0 is no rppd.  A field may list values, ck3.5,4, and the
# candidates are then every combination.
proc lat_study::expand {text} {
    variable pmos_length
    set fields {ck d q p lp r}
    set values [dict create lp [list $pmos_length] r {0}]
    set given {}
    foreach part [split $text -] {
        if {![regexp {^(ck|lp|d|q|p|r)([0-9.,]+)$} $part -> key list]} {
            error "lat_study: garbled field '$part' in candidate '$text'"
        }
        if {$key in $given} {
            error "lat_study: field $key twice in candidate '$text'"
        }
        lappend given $key
        set numbers {}
        foreach value [split $list ,] {
            if {![regexp $figures::number $value]} {
                error "lat_study: garbled value '$value' in candidate '$text'"
            }
            lappend numbers [expr {double($value)}]
        }
        dict set values $key $numbers
    }
    foreach key {ck d q p} {
        if {![dict exists $values $key]} {
            error "lat_study: candidate '$text' has no field $key"
        }
    }

    set candidates {{}}
    foreach key $fields {
        set next {}
        foreach partial $candidates {
            foreach value [dict get $values $key] {
                lappend next [dict replace $partial $key $value]
            }
        }
        set candidates $next
    }
    return [lmap candidate $candidates {check $candidate}]
}

proc lat_study::check {candidate} {
    variable length
    foreach key {ck d q p lp} {
        if {[dict get $candidate $key] <= 0} {
            error "lat_study: [name $candidate] has a zero or negative $key"
        }
    }
    if {[dict get $candidate lp] < $length} {
        error "lat_study: [name $candidate] has a PMOS length under $length um"
    }
    if {[dict get $candidate r] < 0} {
        error "lat_study: [name $candidate] has a negative rppd length"
    }
    dict set candidate name [name $candidate]
    return $candidate
}

proc lat_study::name {candidate} {
    variable pmos_length
    set text [format ck%g-d%g-q%g-p%g [dict get $candidate ck] [dict get $candidate d] \
        [dict get $candidate q] [dict get $candidate p]]
    if {[dict get $candidate lp] != $pmos_length} {
        append text [format -lp%g [dict get $candidate lp]]
    }
    if {[dict get $candidate r] > 0} {
        append text [format -r%g [dict get $candidate r]]
    }
    return $text
}

# Fingers of at most the widest finger, all equal: {finger_width count}
proc lat_study::fingers {width} {
    variable finger
    set count [expr {int(ceil(double($width) / $finger - 1e-9))}]
    list [format %.4f [expr {double($width) / $count}]] $count
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# The latch, with 0 V meters on the clock and data drains.  The broken
# copy takes the quad's gates from GP (MQN) and GN (MQP).
proc lat_study::latch {candidate {broken 0}} {
    variable length
    variable rppd_width
    lassign [fingers [dict get $candidate ck]] ckw ckm
    lassign [fingers [dict get $candidate d]] dw dm
    lassign [fingers [dict get $candidate q]] qw qm
    lassign [fingers [dict get $candidate p]] pw pm
    set lp [dict get $candidate lp]
    set l $length

    if {$broken} {
        set text ".subckt latb DP DN CKP CKN QP QN GP GN VDD VSS\n"
        set gate_p GN
        set gate_n GP
    } else {
        set text ".subckt lat DP DN CKP CKN QP QN VDD VSS\n"
        set gate_p QN
        set gate_n QP
    }
    append text "XMCKP SDM CKP VSS VSS sg13_lv_nmos w=${ckw}u l=${l}u m=$ckm\n"
    append text "VMCKP SD SDM 0\n"
    append text "XMCKN SQM CKN VSS VSS sg13_lv_nmos w=${ckw}u l=${l}u m=$ckm\n"
    append text "VMCKN SQ SQM 0\n"
    append text "XMDP QNM DP SD VSS sg13_lv_nmos w=${dw}u l=${l}u m=$dm\n"
    append text "VMDP QN QNM 0\n"
    append text "XMDN QPM DN SD VSS sg13_lv_nmos w=${dw}u l=${l}u m=$dm\n"
    append text "VMDN QP QPM 0\n"
    append text "XMQP QP $gate_p SQ VSS sg13_lv_nmos w=${qw}u l=${l}u m=$qm\n"
    append text "XMQN QN $gate_n SQ VSS sg13_lv_nmos w=${qw}u l=${l}u m=$qm\n"
    append text "XLP QP VSS VDD VDD sg13_lv_pmos w=${pw}u l=${lp}u m=$pm\n"
    append text "XLN QN VSS VDD VDD sg13_lv_pmos w=${pw}u l=${lp}u m=$pm\n"
    if {[dict get $candidate r] > 0} {
        set r [dict get $candidate r]
        append text "VMRP VDD VDDRP 0\n"
        append text "XRP VDDRP QP VSS rppd w=${rppd_width}u l=${r}u\n"
        append text "VMRN VDD VDDRN 0\n"
        append text "XRN VDDRN QN VSS rppd w=${rppd_width}u l=${r}u\n"
    }
    append text ".ends\n"
    return $text
}

proc lat_study::header {corner temp title} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "lat_study: unknown corner '$corner', expected typical or slow"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "lat_study: PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corners $corner {}
    set text "* $title\n"
    append text ".lib [file join $models cornerMOSlv.lib] $mos\n"
    append text ".lib [file join $models cornerRES.lib] $res\n"
    append text ".temp $temp\n"
    append text ".param vdd = $vdd\n"
    return $text
}

# Levels at every condition and temperature of one corner.  Clock and
# data follow a phase source, so that the DC sweep carries the state from
# the transparent point into hold.  CKN rises before CKP falls, because at
# the crossing of a slow clock both clock devices nearly cut off and the
# latch would lose the state that a fast edge keeps on its capacitance.
proc lat_study::levels_deck {candidate corner temps} {
    variable corners
    variable step
    set vdd [dict get $corners $corner vdd]

    set text [header $corner [lindex $temps 0] "lat_study levels [dict get $candidate name] $corner"]
    append text [latch $candidate]
    append text [latch $candidate 1]
    append text {
* Levels and phase
Vsupply VDD 0 {vdd}
Vckh CKH 0 {vdd}
Vckl CKL 0 {vdd - 0.65}
Vdh  DH  0 {vdd}
Vdl  DL  0 {vdd - 0.25}
Vphase PH 0 0
BCKN CKN 0 V = v(ckl) + (v(ckh) - v(ckl)) * min(max(2 * v(ph), 0), 1)
BCKP CKP 0 V = v(ckh) + (v(ckl) - v(ckh)) * min(max(2 * v(ph) - 1, 0), 1)
BDP  DP  0 V = v(dh) + (v(dl) - v(dh)) * max(v(ph) - 1, 0)
BDN  DN  0 V = v(dl) + (v(dh) - v(dl)) * max(v(ph) - 1, 0)
Xlat DP DN CKP CKN QP QN VDD 0 lat

* Broken loop in hold, data balanced, gates at the outputs' mean
Vsupplyb VDDB 0 {vdd}
BDC  DC  0 V = (v(dh) + v(dl)) / 2
BGC  GC  0 V = (v(qbp) + v(qbn)) / 2
Vgp  GP  GC dc 0 ac 0.5
Vgn  GN  GC dc 0 ac 0.5 180
Xbrk DC DC CKL CKH QBP QBN GP GN VDDB 0 latb

.control
set num_threads=1
set rndseed=1
}
    set last [expr {round(2.0 / $step)}]
    set hold [expr {round(1.0 / $step)}]
    set rppd [expr {[dict get $candidate r] > 0}]
    foreach temp $temps {
        append text "\n* $temp C\noption temp=$temp\n"
        foreach condition [conditions] {
            lassign $condition index clock data
            lassign $clock ckdrop cksw
            lassign $data ddrop dsw
            append text [format "alter vckh dc = %.4f\n" [expr {$vdd - $ckdrop}]]
            append text [format "alter vckl dc = %.4f\n" [expr {$vdd - $ckdrop - $cksw}]]
            append text [format "alter vdh dc = %.4f\n" [expr {$vdd - $ddrop}]]
            append text [format "alter vdl dc = %.4f\n" [expr {$vdd - $ddrop - $dsw}]]
            append text "dc vphase 0 2 $step\n"
            append text "let r_n = length(v(qp))\n"
            append text "echo \"lat_study points $temp $index \$&r_n\"\n"
            foreach state {0 1 2} point [list 0 $hold $last] {
                append text "let r_vdd = v(vdd)\[$point\]\n"
                append text "let r_qp = v(qp)\[$point\]\n"
                append text "let r_qn = v(qn)\[$point\]\n"
                append text "let r_idd = 0 - i(vsupply)\[$point\]\n"
                foreach meter {ckp ckn dp dn} {
                    append text "let r_$meter = i(v.xlat.vm$meter)\[$point\]\n"
                }
                append text "echo \"lat_study dc $temp $index $state \$&r_vdd \$&r_qp \$&r_qn\
                    \$&r_idd \$&r_ckp \$&r_ckn \$&r_dp \$&r_dn\"\n"
            }
            append text "destroy all\n"

            # device terms of gm over the conductances, then the loop gain
            append text "op\n"
            append text "let r_vbal = v(qbp)\n"
            append text "let r_gm = @n.xbrk.xmqp.nsg13_lv_nmos\[gm\]\n"
            append text "let r_gq = @n.xbrk.xmqp.nsg13_lv_nmos\[gds\]\n"
            append text "let r_gd = @n.xbrk.xmdn.nsg13_lv_nmos\[gds\]\n"
            append text "let r_gp = @n.xbrk.xlp.nsg13_lv_pmos\[gds\]\n"
            if {$rppd} {
                append text "let r_gr = i(v.xbrk.vmrp) / (v(vddb) - v(qbp))\n"
            } else {
                append text "let r_gr = 0\n"
            }
            append text "echo \"lat_study terms $temp $index \$&r_vbal \$&r_gm\
                \$&r_gq \$&r_gd \$&r_gp \$&r_gr\"\n"
            append text "destroy all\n"
            append text "ac lin 1 1e6 1e6\n"
            append text "let r_gain = real(v(qbp) - v(qbn))\n"
            append text "echo \"lat_study loop $temp $index \$&r_gain\"\n"
            append text "destroy all\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Clock conditions for other drops of the clock's high, both swings each
proc lat_study::set_clock_drops {drops} {
    variable clocks
    set clocks {}
    foreach drop $drops {
        foreach swing {0.65 0.80} {
            lappend clocks [list $drop $swing]
        }
    }
}

# {index clock data} of every condition, the nominal one last
proc lat_study::conditions {} {
    variable clocks
    variable datas
    variable nominal
    set list {}
    set index 0
    foreach clock $clocks {
        foreach data $datas {
            lappend list [list $index $clock $data]
            incr index
        }
    }
    lappend list [list $index {*}$nominal]
    return $list
}

# Two latches, the slave's output fed back inverted to the master
proc lat_study::divider_deck {candidate corner temp clock data_file} {
    variable corners
    variable edge_share
    variable divider_clocks
    variable rate
    variable run_periods
    variable steps
    variable wiring
    variable root
    if {![dict exists $divider_clocks $clock]} {
        error "lat_study: unknown divider clock '$clock', expected\
            [join [dict keys $divider_clocks] {, }]"
    }
    set vdd [dict get $corners $corner vdd]
    dict with divider_clocks $clock {}
    set centre [expr {$vdd - $drop - $swing / 2.0}]
    set amplitude [expr {$swing / 2.0}]

    set text [header $corner $temp "lat_study divider [dict get $candidate name] $clock"]
    append text [latch $candidate]
    append text "\nVsupply VDD 0 {vdd}\n"
    if {$kind eq "ideal"} {
        append text "Vckp CKP 0 SIN($centre $amplitude $rate 0 0 0)\n"
        append text "Vckn CKN 0 SIN($centre $amplitude $rate 0 0 180)\n"
    } elseif {$kind eq "square"} {
        set period [expr {1.0 / $rate}]
        set edge   [expr {$edge_share * $period}]
        set flat   [expr {$period / 2.0 - $edge}]
        set high   [expr {$vdd - $drop}]
        set low    [expr {$high - $swing}]
        append text "Vckp CKP 0 PULSE($low $high 0 $edge $edge $flat $period)\n"
        append text "Vckn CKN 0 PULSE($high $low 0 $edge $edge $flat $period)\n"
    } else {
        foreach cell {cml_bias cml_buf_x1} {
            append text ".include [file join $root cdl $cell.cdl]\n"
        }
        append text "Vclock VDDK 0 {vdd}\n"
        append text "Iref VDDK IREF 100u\n"
        append text "Xbias IREF VDDK 0 VBIAS cml_bias\n"

        # A start for the operating point only: the current source into
        # the unbiased reference leaves the first Newton step singular.
        append text ".nodeset v(iref)=0.75 v(vbias)=0.75\n"
        append text "Vap AP 0 SIN($centre $amplitude $rate 0 0 0)\n"
        append text "Van AN 0 SIN($centre $amplitude $rate 0 0 180)\n"
        append text "Xbuf AP AN CKP CKN VDDK 0 VBIAS cml_buf_x1\n"
        append text "Cwp CKP 0 $wiring\n"
        append text "Cwn CKN 0 $wiring\n"
    }
    set stop [expr {$run_periods / $rate}]
    append text {
* Master transparent while CKP is low
Xmaster QN QP CKN CKP MP MN VDD 0 lat
Xslave  MP MN CKP CKN QP QN VDD 0 lat
}
    append text ".ic v(qp)=$vdd v(qn)=[expr {$vdd - 0.3}]\n"
    append text {
.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
option numdgt=9
}
    set max_step [expr {1.0 / ($rate * $steps)}]
    append text "tran [expr {$max_step / 2}] $stop 0 $max_step\n"
    append text "let idd = 0 - i(vsupply)\n"
    append text "wrdata $data_file v(qp) v(qn) v(ckp) v(ckn) idd\n"
    append text ".endc\n.end\n"
    return $text
}

# ----------------------------------------------------------------------
# Output of the levels deck
# ----------------------------------------------------------------------

proc lat_study::refuse_errors {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|aborted|not available|singular|too small|no such|unknown} $line]} {
            error "lat_study: ngspice reports '[string trim $line]'"
        }
    }
}

# Rows of the levels deck: dict of temp -> condition -> states and loop
proc lat_study::parse_levels {text temps} {
    variable step
    refuse_errors $text
    set points [expr {round(2.0 / $step) + 1}]
    set shapes {points 5 dc 13 terms 10 loop 5}
    set names {vdd qp qn idd ickp ickn idp idn}
    set term_names {vbal gm gdsq gdsd gdsp grppd}

    set result [dict create]
    set count 0
    foreach line [split $text \n] {
        incr count
        if {![regexp {^lat_study\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 1]
        if {![dict exists $shapes $kind] || [llength $fields] != [dict get $shapes $kind]} {
            error "lat_study: line $count garbled: '$line'"
        }
        foreach value [lrange $fields 2 end] {
            if {![regexp $figures::number $value]} {
                error "lat_study: line $count garbled: '$line'"
            }
        }
        lassign $fields - - temp condition
        set temp [expr {int($temp)}]
        set key [list $temp $condition]
        switch $kind {
            points {
                if {[lindex $fields 4] != $points} {
                    error "lat_study: [lindex $fields 4] sweep points at $temp C,\
                        condition $condition, expected $points"
                }
            }
            dc {
                set state [lindex $fields 4]
                if {[dict exists $result {*}$key state $state]} {
                    error "lat_study: line $count repeats state $state at $temp C, condition $condition"
                }
                set row [dict create]
                foreach name $names value [lrange $fields 5 end] {
                    dict set row $name [expr {double($value)}]
                }
                dict set result {*}$key state $state $row
            }
            terms {
                if {[dict exists $result {*}$key terms]} {
                    error "lat_study: line $count repeats the loop terms at $temp C, condition $condition"
                }
                set row [dict create]
                foreach name $term_names value [lrange $fields 4 end] {
                    dict set row $name [expr {double($value)}]
                }
                dict set result {*}$key terms $row
            }
            loop {
                if {[dict exists $result {*}$key loop]} {
                    error "lat_study: line $count repeats the loop gain at $temp C, condition $condition"
                }
                dict set result {*}$key loop [expr {double([lindex $fields 4])}]
            }
        }
    }

    # every temperature, condition and state
    foreach temp $temps {
        foreach condition [conditions] {
            set index [lindex $condition 0]
            foreach state {0 1 2} {
                if {![dict exists $result $temp $index state $state]} {
                    error "lat_study: no state $state at $temp C, condition $index"
                }
            }
            foreach part {terms loop} {
                if {![dict exists $result $temp $index $part]} {
                    error "lat_study: no loop $part at $temp C, condition $index"
                }
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Figures of one temperature from its conditions, dict index -> {state
# {0 row 1 row 2 row} terms row loop gain}.  QP is the high output in
# every state.  Swing is taken within each condition, never a high of one
# condition with a low of another.  A condition where QP is not above QN
# in some state has lost its state: lost names the first such condition
# and state, lost_count counts them, and their levels are left out.
proc lat_study::level_figures {conditions clock_width} {
    set worst [dict create]
    foreach name {swing_min swing_max voh hold idd gain share off} {
        dict set worst $name ""
    }
    set at [dict create]
    set lost_count 0
    set nominal [lindex [lat_study::conditions] end 0]

    dict for {index condition} $conditions {
        if {$index == $nominal} {
            continue
        }
        set states [dict get $condition state]
        set held 1
        foreach state {0 1 2} {
            set row [dict get $states $state]
            if {[dict get $row qp] <= [dict get $row qn]} {
                if {$lost_count == 0} {
                    dict set worst lost [list $index $state]
                }
                incr lost_count
                set held 0
                break
            }
        }

        array unset value
        set value(idd) [expr {1e3 * [tcl::mathfunc::max {*}[lmap state {0 1 2} {
            dict get $states $state idd}]]}]
        set value(gain) [dict get $condition loop]
        if {[data_swing $index] <= $lat_study::share_swing} {
            set transparent [dict get $states 0]
            set value(share) [expr {100 * [dict get $transparent idp] / \
                ([dict get $transparent idp] + [dict get $transparent idn])}]
        }
        if {$held} {
            set highs [lmap state {0 1 2} {dict get $states $state qp}]
            set lows  [lmap state {0 1 2} {dict get $states $state qn}]
            set vdd   [dict get $states 0 vdd]
            set value(swing_min) [expr {1e3 * ([tcl::mathfunc::min {*}$highs] - \
                [tcl::mathfunc::max {*}$lows])}]
            set value(swing_max) [expr {1e3 * ([tcl::mathfunc::max {*}$highs] - \
                [tcl::mathfunc::min {*}$lows])}]
            set value(voh)  [expr {1e3 * ($vdd - min([lindex $highs 0], [lindex $highs 1]))}]
            set value(hold) [expr {1e3 * ($vdd - [lindex $highs 2])}]
            set opposing [dict get $states 2]
            set value(off) [expr {100 * [dict get $opposing ickp] / \
                ([dict get $opposing ickp] + [dict get $opposing ickn])}]
        }

        # least or greatest, the first condition kept on a tie
        foreach {name sense} {swing_min least swing_max greatest voh greatest hold greatest
                idd greatest gain least off greatest share least} {
            if {![info exists value($name)]} {
                continue
            }
            set old [dict get $worst $name]
            if {$old eq "" || ($sense eq "least" && $value($name) < $old) || \
                    ($sense eq "greatest" && $value($name) > $old)} {
                dict set worst $name $value($name)
                dict set at $name $index
            }
        }
    }

    # density of the on clock device at the nominal condition, mA/um
    set transparent [dict get $conditions $nominal state 0]
    dict set worst density [expr {1e3 * [dict get $transparent ickp] / $clock_width}]
    dict set worst lost_count $lost_count
    dict set worst at $at
    return $worst
}

proc lat_study::data_swing {index} {
    lindex [lat_study::conditions] $index 2 1
}

# Misses of one corner and temperature, a list of words.  A figure with
# no value (every condition lost) is a miss.
proc lat_study::judge {figures corner} {
    variable limits
    set misses {}
    if {[dict exists $figures lost]} {
        lassign [dict get $figures lost] index state
        lappend misses "state lost in [dict get $figures lost_count] conditions\
            (first $index, state $state)"
    }
    foreach {name sense limit words} [list \
            swing_min least     [dict get $limits swing_min] "swing under [dict get $limits swing_min] mV" \
            swing_max greatest  [dict get $limits swing_max] "swing over [dict get $limits swing_max] mV" \
            voh       greatest  [dict get $limits voh]       "VOH drop over [dict get $limits voh] mV" \
            hold      greatest  [dict get $limits hold]      "hold drop over [dict get $limits hold] mV" \
            idd       greatest  [dict get $limits idd]       "IDD over [dict get $limits idd] mA" \
            gain      above     [dict get $limits gain]      "loop gain not above [dict get $limits gain]" \
            share     least     [dict get $limits share]     "data share under [dict get $limits share] %"] {
        if {$name eq "share" && $corner ne "slow"} {
            continue
        }
        set value [dict get $figures $name]
        if {$value eq ""} {
            lappend misses "no $name"
        } elseif {($sense eq "least" && $value < $limit) || \
                ($sense eq "greatest" && $value > $limit) || \
                ($sense eq "above" && $value <= $limit)} {
            lappend misses $words
        }
    }
    return $misses
}

# ----------------------------------------------------------------------
# Divider output
# ----------------------------------------------------------------------

# Columns of a wrdata file with one time scale and vector names
proc lat_study::read_columns {path names} {
    if {![file readable $path]} {
        error "lat_study: no waveform $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [list time {*}$names]
    if {$head ne $expected} {
        error "lat_study: waveform columns '$head', expected '$expected'"
    }
    set columns [lrepeat [llength $expected] {}]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "lat_study: waveform line $count garbled: '$line'"
        }
        set index 0
        foreach value $fields {
            if {![regexp $figures::number $value]} {
                error "lat_study: waveform line $count garbled: '$line'"
            }
            lset columns $index end+1 [expr {double($value)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "lat_study: waveform $path has no points"
    }
    return $columns
}

# Times where values rise through zero, linearly interpolated
proc lat_study::rising {times values} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < 0 && $value >= 0} {
            lappend crossings [expr {$previous_time + ($time - $previous_time) * \
                double(0 - $previous) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $crossings
}

# Whether the output runs at exactly half the input over the last output
# periods: each period within period_limit of twice the input period, the
# crossings locked in phase within phase_limit, the last crossing within
# one period of the end, and the least single-ended swing of either output
# at least the data-class floor.  Swing is taken in each of the last
# output periods, counted back from the end of the run, so that an output
# that does not divide still has one.  Swings in mV.
proc lat_study::divides {times qp qn rate} {
    variable periods
    variable period_limit
    variable phase_limit
    variable data_floor

    if {[llength $times] != [llength $qp] || [llength $times] != [llength $qn]} {
        error "lat_study: output columns of unequal length"
    }
    set target [expr {2.0 / $rate}]
    set end [lindex $times end]
    if {$end - [lindex $times 0] < ($periods + 1) * $target} {
        error "lat_study: run of [expr {$end - [lindex $times 0]}] s is shorter than\
            [expr {$periods + 1}] output periods"
    }
    set result [dict create divides 0 swing_min 0 swing_max 0 frequency 0 reason ""]

    # swing of each output in each period from the end
    set swings {}
    for {set k 0} {$k < $periods} {incr k} {
        set stop  [expr {$end - $k * $target}]
        set start [expr {$stop - $target}]
        foreach column [list $qp $qn] {
            set inside {}
            foreach time $times value $column {
                if {$time >= $start && $time <= $stop} {
                    lappend inside $value
                }
            }
            if {[llength $inside] < 2} {
                error "lat_study: fewer than 2 points in output period [expr {$k + 1}] from the end"
            }
            lappend swings [expr {1e3 * ([tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside])}]
        }
    }
    dict set result swing_min [tcl::mathfunc::min {*}$swings]
    dict set result swing_max [tcl::mathfunc::max {*}$swings]

    set difference [lmap p $qp n $qn {expr {$p - $n}}]
    set crossings [rising $times $difference]
    if {[llength $crossings] < $periods + 1} {
        dict set result reason "[llength $crossings] rising crossings, fewer than [expr {$periods + 1}]"
        return $result
    }
    set window [lrange $crossings end-$periods end]
    set first [lindex $window 0]
    set last  [lindex $window end]
    dict set result frequency [expr {$periods / ($last - $first)}]

    set reasons {}
    if {$end - $last > $target * (1 + $period_limit)} {
        lappend reasons "no crossing in the last output period"
    }
    set worst_period 0
    for {set k 1} {$k <= $periods} {incr k} {
        set period [expr {[lindex $window $k] - [lindex $window $k-1]}]
        set worst_period [expr {max($worst_period, abs($period / $target - 1))}]
    }
    if {$worst_period > $period_limit} {
        lappend reasons [format "a period %.1f %% off twice the input period" [expr {100 * $worst_period}]]
    }
    set phases {}
    set k 0
    foreach crossing $window {
        lappend phases [expr {$crossing - $first - $k * $target}]
        incr k
    }
    set spread [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
    if {$spread > $phase_limit * $target} {
        lappend reasons [format "phase drifts %.1f %% of a period" [expr {100 * $spread / $target}]]
    }
    if {[dict get $result swing_min] < $data_floor} {
        lappend reasons [format "swing %.1f mV under %g mV" [dict get $result swing_min] $data_floor]
    }
    dict set result divides [expr {[llength $reasons] == 0}]
    dict set result reason [join $reasons "; "]
    return $result
}

# Mean of values from start to the end, trapezoidal
proc lat_study::average {times values start} {
    set sum 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time >= $start} {
            if {$previous_time ne ""} {
                set sum [expr {$sum + ($time - $previous_time) * ($value + $previous) / 2.0}]
                set span [expr {$span + $time - $previous_time}]
            }
            set previous_time $time
            set previous $value
        }
    }
    if {$span <= 0} {
        error "lat_study: no span to average after $start s"
    }
    expr {$sum / $span}
}

# Clock at the latches over the window: least high below VDD and swing, mV
proc lat_study::clock_levels {times ckp ckn start vdd} {
    set highs {}
    set lows {}
    foreach column [list $ckp $ckn] {
        set inside {}
        foreach time $times value $column {
            if {$time >= $start} {
                lappend inside $value
            }
        }
        if {[llength $inside] < 2} {
            error "lat_study: no clock points after $start s"
        }
        lappend highs [tcl::mathfunc::max {*}$inside]
        lappend lows  [tcl::mathfunc::min {*}$inside]
    }
    set high [tcl::mathfunc::min {*}$highs]
    set low  [tcl::mathfunc::max {*}$lows]
    dict create high_drop [expr {1e3 * ($vdd - $high)}] swing [expr {1e3 * ($high - $low)}]
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Each job is {key deck_text}.  At most jobs ngspice runs at once, each
# in its own folder under runs, which the caller removes after a clean
# run and keeps after a failure.  The result is key -> {status output
# folder}.
proc lat_study::run_all {jobs_list} {
    variable runs
    variable jobs
    variable serial
    variable pending
    variable running 0
    variable results [dict create]
    if {![info exists ::env(PDK_ROOT)]} {
        error "lat_study: PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set base $runs
    file mkdir $base

    set pending {}
    foreach job $jobs_list {
        lassign $job key deck
        set folder [file join $base run-[pid]-[incr serial]]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $folder
        set handle [open [file join $folder run.sp] w]
        puts -nonewline $handle $deck
        close $handle
        lappend pending [list $key $folder]
    }

    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending next]
            start {*}$next
        }
        vwait lat_study::running
    }
    return $results
}

proc lat_study::start {key folder} {
    variable running
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b run.sp 2>run.err" r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list lat_study::collect $channel $key $folder]
    variable buffers
    set buffers($channel) ""
    incr running
}

proc lat_study::collect {channel key folder} {
    variable buffers
    variable results
    variable running
    append buffers($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set output $buffers($channel)
    unset buffers($channel)
    set handle [open [file join $folder run.out] w]
    puts -nonewline $handle $output
    close $handle

    # ngspice notes and errors on stderr, kept apart so that they never
    # split a line of figures
    set handle [open [file join $folder run.err]]
    append output \n [read $handle]
    close $handle
    dict set results $key [list $status $output $folder]
    incr running -1
}

# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

# Figures of every candidate: dict name -> corner -> temp -> figures
proc lat_study::levels {candidates corner_list temps} {
    set job_list {}
    foreach candidate $candidates {
        foreach corner $corner_list {
            lappend job_list [list [list [dict get $candidate name] $corner] \
                [levels_deck $candidate $corner $temps]]
        }
    }
    set results [run_all $job_list]

    set table [dict create]
    set failures {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        foreach corner $corner_list {
            lassign [dict get $results [list $name $corner]] status output folder
            if {[catch {
                if {$status} {
                    error "lat_study: ngspice failed"
                }
                set rows [parse_levels $output $temps]
                foreach temp $temps {
                    dict set table $name $corner $temp \
                        [level_figures [dict get $rows $temp] [dict get $candidate ck]]
                }
            } message]} {
                lappend failures "$name $corner: $message, output in $folder"
                continue
            }
            file delete -force $folder
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $table
}

# Divider at one corner and temperature: dict name -> clock -> result
proc lat_study::dividers {candidates clocks corner temp} {
    variable corners
    variable rate
    variable periods
    set job_list {}
    foreach candidate $candidates {
        foreach clock $clocks {
            lappend job_list [list [list [dict get $candidate name] $clock] \
                [divider_deck $candidate $corner $temp $clock wave.txt]]
        }
    }
    set results [run_all $job_list]
    set vdd [dict get $corners $corner vdd]

    set table [dict create]
    set failures {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        foreach clock $clocks {
            lassign [dict get $results [list $name $clock]] status output folder
            if {[catch {
                if {$status} {
                    error "lat_study: ngspice failed"
                }
                refuse_errors $output
                lassign [read_columns [file join $folder wave.txt] {v(qp) v(qn) v(ckp) v(ckn) idd}] \
                    times qp qn ckp ckn idd
                set result [divides $times $qp $qn $rate]
                set start [expr {[lindex $times end] - 2.0 * $periods / $rate}]
                dict set result clock_levels [clock_levels $times $ckp $ckn $start $vdd]
                dict set result idd [expr {1e3 * [average $times $idd $start]}]
                dict set table $name $clock $result
            } message]} {
                lappend failures "$name $clock: $message, output in $folder"
                continue
            }
            file delete -force $folder
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $table
}

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

proc lat_study::report_levels {candidates table} {
    puts [format "%-30s %-7s %5s %7s %7s %6s %6s %6s %6s %6s %6s %7s  %s" \
        candidate corner temp swing_lo swing_hi voh hold idd gain share off density misses]
    foreach candidate $candidates {
        set name [dict get $candidate name]
        dict for {corner temps} [dict get $table $name] {
            dict for {temp figures} $temps {
                set misses [judge $figures $corner]
                set cells {}
                foreach {key format} {swing_min %7.1f swing_max %7.1f voh %6.1f hold %6.1f
                        idd %6.3f gain %6.2f share %6.1f off %6.1f density %7.3f} {
                    set value [dict get $figures $key]
                    set width [regsub {^%(\d+).*} $format {\1}]
                    if {$value eq ""} {
                        lappend cells [format %${width}s -]
                    } else {
                        lappend cells [format $format $value]
                    }
                }
                puts [format "%-30s %-7s %5s %s  %s" $name $corner $temp [join $cells " "] \
                    [join $misses ", "]]
            }
        }
    }
}

# One line per candidate, worst over every corner and temperature, with
# the density at typical 27 C and the count of missed corner points
proc lat_study::summary {table name} {
    set worst [dict create]
    set misses 0
    set lost 0
    set density ""
    dict for {corner temps} [dict get $table $name] {
        dict for {temp figures} $temps {
            if {[llength [judge $figures $corner]] > 0} {
                incr misses
            }
            incr lost [dict get $figures lost_count]
            if {$corner eq "typical" && $temp == 27} {
                set density [dict get $figures density]
            }
            foreach {key sense} {swing_min least swing_max greatest voh greatest hold greatest
                    idd greatest gain least share least} {
                set value [dict get $figures $key]
                if {$value eq "" || ($key eq "share" && $corner ne "slow")} {
                    continue
                }
                if {![dict exists $worst $key] || \
                        ($sense eq "least" && $value < [dict get $worst $key]) || \
                        ($sense eq "greatest" && $value > [dict get $worst $key])} {
                    dict set worst $key $value
                }
            }
        }
    }
    dict set worst misses $misses
    dict set worst lost $lost
    dict set worst density $density
    return $worst
}

proc lat_study::report_summary {candidates table} {
    puts [format "%-30s %7s %7s %6s %6s %6s %6s %6s %7s %5s %6s" \
        candidate swing_lo swing_hi voh hold idd gain share density lost missed]
    foreach candidate $candidates {
        set name [dict get $candidate name]
        set worst [summary $table $name]
        set cells {}
        foreach {key format} {swing_min %7.1f swing_max %7.1f voh %6.1f hold %6.1f idd %6.3f
                gain %6.2f share %6.1f density %7.3f lost %5d misses %6d} {
            set width [regsub {^%(\d+).*} $format {\1}]
            if {![dict exists $worst $key] || [dict get $worst $key] eq ""} {
                lappend cells [format %${width}s -]
            } else {
                lappend cells [format $format [dict get $worst $key]]
            }
        }
        puts [format "%-30s %s" $name [join $cells " "]]
    }
}

proc lat_study::report_dividers {table corner temp} {
    variable rate
    puts [format "divider at %g GHz, %s, %s C" [expr {$rate / 1e9}] $corner $temp]
    puts [format "%-30s %-7s %-7s %8s %8s %9s %9s %9s %7s  %s" \
        candidate clock divides swing_lo swing_hi f_out_GHz ck_swing ck_drop idd reason]
    dict for {name clocks} $table {
        dict for {clock result} $clocks {
            dict with result {}
            puts [format "%-30s %-7s %-7s %8.1f %8.1f %9.4f %9.1f %9.1f %7.3f  %s" \
                $name $clock [expr {$divides ? "yes" : "no"}] $swing_min $swing_max \
                [expr {$frequency / 1e9}] [dict get $clock_levels swing] [dict get $clock_levels high_drop] \
                $idd $reason]
        }
    }
}

# Tables saved by -save, merged, the later file's candidate kept
proc lat_study::report_saved {paths} {
    if {[llength $paths] == 0} {
        error "lat_study: report needs a saved table"
    }
    set candidates {}
    set table [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "lat_study: no saved table $path"
        }
        set handle [open $path]
        set saved [read $handle]
        close $handle
        if {[catch {dict get $saved candidates} more] || [catch {dict get $saved table} part]} {
            error "lat_study: $path is not a saved table"
        }
        foreach candidate $more {
            set name [dict get $candidate name]
            if {![dict exists $table $name]} {
                lappend candidates $candidate
            }
            dict set table $name [dict get $part $name]
        }
    }
    report_summary $candidates $table
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

proc lat_study::list_option {option value} {
    set items [split $value ,]
    if {[llength $items] == 0 || "" in $items} {
        error "lat_study: option $option needs a list, got '$value'"
    }
    return $items
}

proc lat_study::main {arguments} {
    variable jobs
    variable corners
    variable temps
    variable divider_clocks
    variable rate
    if {[catch {
        set arguments [lassign $arguments mode]
        if {$mode eq "report"} {
            report_saved $arguments
            return
        }
        if {$mode ni {levels divider}} {
            error "lat_study: usage: lat_study.tcl levels|divider ?options? CANDIDATE ...,\
                or lat_study.tcl report SAVED ..."
        }
        set save ""
        if {$mode eq "levels"} {
            set settings [dict create corner [dict keys $corners] temp $temps]
        } else {
            set settings [dict create corner slow temp 125 clock {ideal buf250 buf500}]
        }
        set candidates {}
        while {[llength $arguments] > 0} {
            set arguments [lassign $arguments word]
            if {[string index $word 0] ne "-"} {
                lappend candidates {*}[expand $word]
                continue
            }
            if {[llength $arguments] == 0} {
                error "lat_study: option $word needs a value"
            }
            set arguments [lassign $arguments value]
            switch -- $word {
                -j {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "lat_study: -j needs a positive count, got '$value'"
                    }
                    set jobs $value
                }
                -corner - -temp - -clock {
                    dict set settings [string range $word 1 end] [list_option $word $value]
                }
                -save {
                    set save $value
                }
                -clock-drop {
                    set drops {}
                    foreach drop [list_option $word $value] {
                        if {![regexp $figures::number $drop] || $drop < 0 || $drop > 0.2} {
                            error "lat_study: -clock-drop needs drops of 0 to 0.2 V, got '$drop'"
                        }
                        lappend drops [expr {double($drop)}]
                    }
                    set_clock_drops $drops
                }
                -rate {
                    if {![regexp $figures::number $value] || $value <= 0} {
                        error "lat_study: -rate needs a positive number, got '$value'"
                    }
                    set rate [expr {double($value)}]
                }
                default {
                    error "lat_study: unknown option '$word'"
                }
            }
        }
        if {[llength $candidates] == 0} {
            error "lat_study: no candidate"
        }
        foreach corner [dict get $settings corner] {
            if {![dict exists $corners $corner]} {
                error "lat_study: unknown corner '$corner', expected typical or slow"
            }
        }
        foreach temp [dict get $settings temp] {
            if {![string is integer -strict $temp]} {
                error "lat_study: temperature '$temp' is not a whole number"
            }
        }
        if {$mode eq "levels"} {
            set table [levels $candidates [dict get $settings corner] [dict get $settings temp]]
            if {$save ne ""} {
                set handle [open $save w]
                puts $handle [list candidates $candidates table $table]
                close $handle
            }
            report_levels $candidates $table
            puts ""
            report_summary $candidates $table
        } else {
            foreach corner [dict get $settings corner] {
                foreach temp [dict get $settings temp] {
                    set table [dividers $candidates [dict get $settings clock] $corner $temp]
                    report_dividers $table $corner $temp
                }
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

if {[info script] eq $::argv0} {
    lat_study::main $::argv
}
