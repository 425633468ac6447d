# ----------------------------------------------------------------------
# tail_meters.tcl
# Metered tail and pair currents of cml_buf_x1
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval tail_meters {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell   cml_buf_x1
    variable device sg13_lv_nmos

    # Data conditions of the spec bench's operating points, swing and drop
    # of the high below VDD in V.  Condition 1 is the floor of the data class.
    variable conditions {{0.5 0} {0.5 0.06} {0.9 0} {0.9 0.06}}
    variable floor 1

    # Gate net of a metered device and the nets its metered terminal may be on
    variable meters {
        VBIAS {T1 T2}
        AP    {S1P S1N}
        AN    {S1P S1N}
        S1P   {YP YN}
        S1N   {YP YN}
    }
    variable groups {T1 T2 S1P S1N YP YN}

    # Each tail must equal the sum of its pair's drain currents within
    # this fraction, or a meter sits on the wrong terminal
    variable balance 0.01

    # Input levels must be the condition's within this many volts
    variable input_tolerance 1e-6
}

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

proc tail_meters::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tail_meters::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SPICE number with an optional scale, 1.6u as 1.6e-6
proc tail_meters::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$}
    if {![regexp -nocase $pattern $text -> number scale]} {
        error "no number in '$text'"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $scale]]}
}

# Lines with their continuations joined
proc tail_meters::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Net of a piece, t1__a_202_676t28 as T1
proc tail_meters::base_net {net} {
    set index [string first __ $net]
    if {$index > 0} {
        set net [string range $net 0 [expr {$index - 1}]]
    }
    string toupper $net
}

# Instance line as a dict of name, nodes, model and parameters
proc tail_meters::parse_instance {line} {
    variable device
    set tokens [regexp -all -inline {\S+} $line]
    set positional {}
    set params [dict create]
    foreach token [lrange $tokens 1 end] {
        if {[string first = $token] < 0} {
            if {[dict size $params] > 0} {
                error "garbled device line '$line'"
            }
            lappend positional $token
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            error "garbled device line '$line'"
        }
    }
    if {[llength $positional] < 2} {
        error "garbled device line '$line'"
    }
    set model [lindex $positional end]
    set nodes [lrange $positional 0 end-1]
    if {[string equal -nocase $model $device] && [llength $nodes] != 4} {
        error "garbled device line '$line', $device with [llength $nodes] nodes"
    }
    set fingers 1
    if {[dict exists $params m]} {
        if {[catch {spice_number [dict get $params m]} fingers] || $fingers < 1 || $fingers != round($fingers)} {
            error "garbled device line '$line', multiplier '[dict get $params m]'"
        }
        set fingers [expr {int(round($fingers))}]
    }
    dict create name [lindex $tokens 0] nodes $nodes model $model params $params fingers $fingers
}

# Index range of the subcircuit's body in a list of logical lines
proc tail_meters::subckt_range {lines name source} {
    set start -1
    set index 0
    foreach line $lines {
        if {$start < 0} {
            if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $name](\\s|\$)" $line]} {
                set start [expr {$index + 1}]
            }
        } elseif {[regexp -nocase {^\.ends(\s|$)} $line]} {
            return [list $start [expr {$index - 1}]]
        }
        incr index
    }
    if {$start < 0} {
        error "no .subckt $name in $source"
    }
    error "no .ends of $name in $source"
}

# Metered terminal of one device: a dict of group, gate, terminal and
# net, or empty for a device that carries no measured current
proc tail_meters::classify {instance} {
    variable meters
    variable device
    if {![string equal -nocase [dict get $instance model] $device]} {
        return {}
    }
    set nodes [dict get $instance nodes]
    set gate [base_net [lindex $nodes 1]]
    if {![dict exists $meters $gate]} {
        return {}
    }
    set allowed [dict get $meters $gate]
    set found {}
    foreach terminal {0 2} {
        set net [base_net [lindex $nodes $terminal]]
        if {$net in $allowed} {
            lappend found $terminal $net
        }
    }
    set name [dict get $instance name]
    if {[llength $found] != 2} {
        error "$name with its gate on $gate has [expr {[llength $found] / 2}] terminals on [join $allowed { or }]"
    }
    lassign $found terminal net
    dict create group $net gate $gate terminal $terminal net [lindex $nodes $terminal]
}

# Every device of a subcircuit, parsed, with its metered terminal if asked
proc tail_meters::devices {text name source {metered 1}} {
    set lines [logical_lines $text]
    lassign [subckt_range $lines $name $source] first last
    set result {}
    foreach line [lrange $lines $first $last] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} {
            continue
        }
        if {![regexp {^[A-Za-z]} $line]} {
            error "garbled line '$line' in $name of $source"
        }
        if {[string match -nocase x* $line]} {
            set instance [parse_instance $line]
            if {$metered} {
                dict set instance meter [classify $instance]
            }
            lappend result $instance
        }
    }
    return $result
}

# Fingers of each group, keyed by group and gate (S1N AP)
proc tail_meters::finger_counts {devices} {
    set counts [dict create]
    foreach instance $devices {
        set meter [dict get $instance meter]
        if {$meter ne ""} {
            dict incr counts "[dict get $meter group] [dict get $meter gate]" [dict get $instance fingers]
        }
    }
    return $counts
}

# The schematic's counts, each of the six groups present
proc tail_meters::expected_counts {schematic_text source} {
    variable cell
    variable groups
    set counts [finger_counts [devices $schematic_text $cell $source]]
    foreach group $groups {
        if {[llength [dict filter $counts key "$group *"]] == 0} {
            error "no devices on $group in $cell of $source"
        }
    }
    return $counts
}

# Mismatches of the netlist's counts against the schematic's
proc tail_meters::count_misses {found expected} {
    set misses {}
    foreach key [lsort [dict keys [dict merge $expected $found]]] {
        lassign $key group gate
        set have [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        set want [expr {[dict exists $expected $key] ? [dict get $expected $key] : 0}]
        if {$have != $want} {
            lappend misses "$group with gate $gate has $have fingers, the schematic $want"
        }
    }
    return $misses
}

# The netlist's groups against the schematic's, an error on any mismatch
proc tail_meters::check_counts {cells_text cells_source schematic_text schematic_source} {
    variable cell
    set expected [expected_counts $schematic_text $schematic_source]
    set found [finger_counts [devices $cells_text $cell $cells_source]]
    set misses [count_misses $found $expected]
    if {[llength $misses] > 0} {
        error "meters of $cells_source unlike the schematic: [join $misses {; }]"
    }
    return $found
}

# Tails in units of the reference device of cml_bias, the one with its
# gate on IREF.  Every tail finger must be drawn like it.
proc tail_meters::tail_ratios {schematic_text bias_text source bias_source} {
    variable cell
    variable device
    set references {}
    foreach instance [devices $bias_text cml_bias $bias_source 0] {
        if {[string equal -nocase [dict get $instance model] $device] \
                && [base_net [lindex [dict get $instance nodes] 1]] eq "IREF"} {
            lappend references $instance
        }
    }
    if {[llength $references] != 1} {
        error "[llength $references] reference devices with the gate on IREF in cml_bias of $bias_source"
    }
    set reference [lindex $references 0]
    foreach name {w l} {
        if {![dict exists $reference params $name]} {
            error "no $name on [dict get $reference name] in $bias_source"
        }
        set size($name) [spice_number [dict get $reference params $name]]
    }

    set ratios [dict create T1 0 T2 0]
    foreach instance [devices $schematic_text $cell $source] {
        set meter [dict get $instance meter]
        if {$meter eq "" || [dict get $meter gate] ne "VBIAS"} {
            continue
        }
        foreach name {w l} {
            if {![dict exists $instance params $name] \
                    || abs([spice_number [dict get $instance params $name]] - $size($name)) > 1e-6 * $size($name)} {
                error "tail [dict get $instance name] is not drawn like the reference [dict get $reference name]"
            }
        }
        dict set ratios [dict get $meter group] \
            [expr {[dict get $ratios [dict get $meter group]] + double([dict get $instance fingers]) / [dict get $reference fingers]}]
    }
    dict for {group ratio} $ratios {
        if {$ratio <= 0} {
            error "no tail on $group in $cell of $source"
        }
    }
    return $ratios
}

# The netlist with a 0 V meter in series with each metered terminal, and
# the list of meters as {group name}.  Each meter runs from the net to a
# new node on the device, so it reads the current into the device.
proc tail_meters::instrument {text source} {
    variable cell
    set lines [logical_lines $text]
    lassign [subckt_range $lines $cell $source] first last
    devices $text $cell $source

    # every name in the cell, for new nodes that must not be one
    set nets [dict create]
    foreach line [lrange $lines $first $last] {
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end] {
            dict set nets [string tolower $net] 1
        }
    }

    set output [lrange $lines 0 [expr {$first - 1}]]
    set meters {}
    for {set index $first} {$index <= $last} {incr index} {
        set line [lindex $lines $index]
        set trimmed [string trim $line]
        if {![string match -nocase x* $trimmed]} {
            lappend output $line
            continue
        }
        set instance [parse_instance $trimmed]
        set meter [classify $instance]
        if {$meter eq ""} {
            lappend output $line
            continue
        }
        set name [dict get $instance name]
        set node meter_$name
        if {[dict exists $nets [string tolower $node]]} {
            error "node $node of the meter on $name is already a net of $cell"
        }
        set tokens [regexp -all -inline {\S+} $trimmed]
        lset tokens [expr {[dict get $meter terminal] + 1}] $node
        lappend output [join $tokens " "]
        lappend output "Vmeter_$name [dict get $meter net] $node 0"
        lappend meters [list [dict get $meter group] Vmeter_$name]
    }
    set output [concat $output [lrange $lines [expr {$last + 1}] end]]
    list [join $output \n] $meters
}

# ----------------------------------------------------------------------
# Meter deck
# ----------------------------------------------------------------------

# Instance name of the cell in the deck, Xdut
proc tail_meters::dut_name {run_text} {
    variable cell
    set found {}
    foreach line [logical_lines $run_text] {
        if {[regexp -nocase {^x\S*\s} $line]} {
            set positional [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
            if {[string equal -nocase [lindex $positional end] $cell]} {
                lappend found [lindex $positional 0]
            }
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of $cell in the deck"
    }
    string tolower [lindex $found 0]
}

# Control block: every condition with AP high (state 1) and AN high
# (state 0), the meters summed by group
proc tail_meters::control {meters dut} {
    variable conditions
    variable groups
    set swings {}
    set drops {}
    foreach condition $conditions {
        lassign $condition swing drop
        lappend swings $swing
        lappend drops $drop
    }

    set lines {}
    lappend lines ".control" "set num_threads=1" \
        "compose meter_swings values $swings" \
        "compose meter_drops  values $drops" \
        "foreach condition [join [lsearch -all $conditions *] { }]" \
        "  let level = const.meter_swings\[\$condition\]" \
        "  alterparam dsw = \$&level" \
        "  let level = const.meter_drops\[\$condition\]" \
        "  alterparam ddrop = \$&level" \
        "  foreach state 1 0" \
        "    alterparam aphigh = \$state" \
        "    reset" \
        "    destroy all" \
        "    op"
    foreach group $groups {
        set vector meter_[string tolower $group]
        lappend lines "    let $vector = 0"
        foreach meter $meters {
            lassign $meter meter_group name
            if {$meter_group eq $group} {
                lappend lines "    let $vector = $vector + i(v.$dut.[string tolower $name])"
            }
        }
    }
    set echo "    echo \"point \$condition \$state vdd \$&meter_vdd ap \$&meter_ap an \$&meter_an iref \$&meter_iref"
    foreach group $groups {
        append echo " [string tolower $group] \$&meter_[string tolower $group]"
    }
    lappend lines "    let meter_vdd  = v(vdd)" \
        "    let meter_ap   = v(ap)" \
        "    let meter_an   = v(an)" \
        "    let meter_iref = i(viref)" \
        "$echo\"" \
        "  end" \
        "end" \
        ".endc"
    join $lines \n
}

# The run's deck with the instrumented cells and the meters' own control
# block in place of the deck's
proc tail_meters::meter_deck {run_text meters} {
    set body {}
    set includes 0
    set inside 0
    foreach line [logical_lines $run_text] {
        set trimmed [string trim $line]
        if {$inside} {
            if {[regexp -nocase {^\.endc(\s|$)} $trimmed]} {
                set inside 0
            }
            continue
        }
        if {[regexp -nocase {^\.control(\s|$)} $trimmed]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.end$} $trimmed]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?cells\.spice"?$} $trimmed]} {
            incr includes
            lappend body ".include meters.spice"
            continue
        }
        lappend body $line
    }
    if {$inside} {
        error "a .control block without .endc in run.sp"
    }
    if {$includes != 1} {
        error "$includes lines .include cells.spice in run.sp"
    }
    foreach name {dsw ddrop aphigh} {
        if {![regexp -nocase -line "^\\.param\\s+$name\\s*=" [join $body \n]]} {
            error "no .param $name in run.sp"
        }
    }
    while {[llength $body] > 0 && [string trim [lindex $body end]] eq ""} {
        set body [lrange $body 0 end-1]
    }
    join [concat $body [list "" [control $meters [dut_name $run_text]] "" .end ""]] \n
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Operating points printed by the meter deck, eight in order
proc tail_meters::points {output} {
    variable conditions
    variable groups
    set fields [concat vdd ap an iref [string tolower $groups]]
    set pattern "^point (\\d) (\[01\])"
    foreach field $fields {
        append pattern " $field (\\S+)"
    }
    append pattern "\$"

    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    set result {}
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {![string match "point *" $line]} {
            continue
        }
        set values [regexp -inline $pattern $line]
        if {$values eq ""} {
            error "garbled '$line'"
        }
        set point [dict create condition [lindex $values 1] state [lindex $values 2]]
        foreach field $fields value [lrange $values 3 end] {
            if {![regexp $figures::number $value]} {
                error "no number for $field in '$line'"
            }
            dict set point $field [expr {double($value)}]
        }
        lappend result $point
    }

    set order {}
    foreach index [lsearch -all $conditions *] {
        lappend order "$index 1" "$index 0"
    }
    set found [lmap point $result {list [dict get $point condition] [dict get $point state]}]
    if {$found ne $order} {
        error "operating points [join $found {, }] printed, expected [join $order {, }]"
    }
    return $result
}

# Inputs, reference and tails of one point, then its figures: tail errors
# and the shares of the first tail's on side and the second's off device.
# AP high turns on the first-stage device on S1N and the second-stage
# device on YN.
proc tail_meters::point_figures {point ratios} {
    variable conditions
    variable balance
    variable input_tolerance

    dict with point {}
    lassign [lindex $conditions $condition] swing drop
    set high [expr {$vdd - $drop}]
    set low [expr {$high - $swing}]
    set side [expr {$state ? "ap" : "an"}]
    set where "condition $condition with $side high"
    set want_ap [expr {$state ? $high : $low}]
    set want_an [expr {$state ? $low : $high}]
    if {abs($ap - $want_ap) > $input_tolerance || abs($an - $want_an) > $input_tolerance} {
        error [format "%s: inputs at %.6g and %.6g V, the condition's are %.6g and %.6g V" $where $ap $an $want_ap $want_an]
    }
    foreach {name value} [list iref $iref t1 $t1 t2 $t2 s1p+s1n [expr {$s1p + $s1n}] yp+yn [expr {$yp + $yn}]] {
        if {$value <= 0} {
            error "$where: $name is $value A"
        }
    }
    foreach {tail pair} [list $t1 [expr {$s1p + $s1n}] $t2 [expr {$yp + $yn}]] name {T1 T2} {
        if {abs($pair - $tail) > $balance * $tail} {
            error [format "%s: %s carries %.6g A and its pair %.6g A" $where $name $tail $pair]
        }
    }

    set tail1 [expr {100 * ($t1 / ([dict get $ratios T1] * $iref) - 1)}]
    set tail2 [expr {100 * ($t2 / ([dict get $ratios T2] * $iref) - 1)}]
    if {$state} {
        set share [expr {100 * $s1n / ($s1p + $s1n)}]
        set off [expr {100 * $yp / ($yp + $yn)}]
    } else {
        set share [expr {100 * $s1p / ($s1p + $s1n)}]
        set off [expr {100 * $yn / ($yp + $yn)}]
    }
    dict create condition $condition side $side tail1 $tail1 tail2 $tail2 share $share off $off
}

# The signed value of larger magnitude, the earlier on a tie
proc tail_meters::larger {values} {
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc tail_meters::least {values} {
    tcl::mathfunc::min {*}$values
}

proc tail_meters::greatest {values} {
    tcl::mathfunc::max {*}$values
}

# The five figures of a list of point figures
proc tail_meters::figures {results} {
    variable floor
    set tail1 {}
    set tail2 {}
    set share {}
    set off {}
    foreach result $results {
        lappend tail1 [dict get $result tail1]
        lappend tail2 [dict get $result tail2]
        if {[dict get $result condition] == $floor} {
            lappend share [dict get $result share]
            lappend off [dict get $result off]
        }
    }
    if {[llength $tail1] == 0 || [llength $share] == 0} {
        error "no operating points at the floor"
    }
    set tail1 [larger $tail1]
    set tail2 [larger $tail2]
    dict create \
        tail_error_pct       [larger [list $tail1 $tail2]] \
        tail1_error_pct      $tail1 \
        tail2_error_pct      $tail2 \
        first_tail_share_pct [least $share] \
        off_share_pct        [greatest $off]
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# ngspice in the run folder, its output and then its errors.  signoff points SPICE_USERINIT_DIR at its own
# .spiceinit; without it, the kit's is copied in to load the OSDI models.
proc tail_meters::simulate {folder} {
    set saved {}
    foreach name {SPICE_USERINIT_DIR PDK} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    if {![info exists ::env(SPICE_USERINIT_DIR)] \
            || ![file exists [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
        if {![file exists [file join $folder .spiceinit]]} {
            if {![info exists ::env(PDK_ROOT)]} {
                error "no PDK_ROOT for the kit's .spiceinit"
            }
            set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
            if {![file readable $init]} {
                error "no file $init"
            }
            file copy $init [file join $folder .spiceinit]
        }
    }
    set ::env(PDK) ihp-sg13g2

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b meters.sp 2> meters.err} output]
    cd $here
    foreach name {SPICE_USERINIT_DIR PDK} {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }

    write_text [file join $folder meters.log] $output
    if {$status && [lindex $::errorCode 0] ne "NONE"} {
        error "ngspice failed ([lrange $::errorCode 0 2]), see meters.log and meters.err"
    }

    # Kept apart, because ngspice writes its warnings into the middle of
    # printed lines.  Errors on either stream void the run.
    set errors [read_text [file join $folder meters.err]]
    return "$output\n$errors"
}

proc tail_meters::main {folder} {
    variable root
    set schematic [file join $root cdl cml_buf_x1.cdl]
    set bias [file join $root cdl cml_bias.cdl]
    set cells [file join $folder cells.spice]
    set run [file join $folder run.sp]

    set schematic_text [read_text $schematic]
    set ratios [tail_ratios $schematic_text [read_text $bias] $schematic $bias]
    set cells_text [read_text $cells]
    check_counts $cells_text $cells $schematic_text $schematic

    lassign [instrument $cells_text $cells] metered meters
    write_text [file join $folder meters.spice] $metered
    write_text [file join $folder meters.sp] [meter_deck [read_text $run] $meters]

    set results [lmap point [points [simulate $folder]] {point_figures $point $ratios}]
    foreach result $results {
        dict with result {
            puts [format "meters: condition %d %s high, tail1 %.4f %%, tail2 %.4f %%, first tail share %.4f %%, off share %.5g %%" \
                $condition $side $tail1 $tail2 $share $off]
        }
    }
    dict for {name value} [figures $results] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "Error: tail_meters: usage: tclsh tail_meters.tcl ?run folder?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "Error: tail_meters: no run folder, give one or set SIGNOFF_DIR"
        exit 2
    }
    if {[catch {tail_meters::main [file normalize $folder]} message]} {
        puts stderr "Error: tail_meters: $message"
        exit 1
    }
}
