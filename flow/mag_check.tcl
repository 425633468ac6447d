# ----------------------------------------------------------------------
# mag_check.tcl
# Compares rebuilt layouts with the committed ones
# ----------------------------------------------------------------------

namespace eval mag_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc mag_check::lines {path} {
    if {![file readable $path]} {
        error "mag_check: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

# Lines of a .mag file with their numbers, timestamps left out
proc mag_check::numbered {path} {
    set result {}
    set number 0
    foreach line [lines $path] {
        incr number
        if {![regexp {^timestamp [0-9]+$} $line]} {
            lappend result $number $line
        }
    }
    return $result
}

# Error on the first line that differs
proc mag_check::compare {built committed} {
    set new [numbered $built]
    set old [numbered $committed]
    foreach {number line} $old {newnumber newline} $new {
        if {$number eq ""} {
            error "mag_check: $built line $newnumber is extra: '$newline'"
        }
        if {$newnumber eq ""} {
            error "mag_check: $built ends before line $number of $committed: '$line'"
        }
        if {$line ne $newline} {
            error "mag_check: $built line $newnumber differs: '$newline', committed '$line'"
        }
    }
}

proc mag_check::scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set folder [file join $base mag_check-[pid]-[clock microseconds]-$attempt]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
    error "mag_check: no scratch folder under $base"
}

# Runs the drawing script of one cell in an empty folder
proc mag_check::rebuild {root name folder} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rcfile]} {
        error "mag_check: no Magic rc file $rcfile"
    }
    set script [file join $root layout $name.tcl]
    if {![file readable $script]} {
        error "mag_check: no drawing script $script"
    }

    set here [pwd]
    set saved [array get ::env CELL]
    set ::env(CELL) $name
    cd $folder
    set failed [catch {
        exec magic -dnull -noconsole -rcfile $rcfile \
            [file join $root flow draw.tcl] </dev/null >& magic.out
    } message]
    cd $here
    unset ::env(CELL)
    array set ::env $saved
    if {$failed} {
        error "mag_check: Magic failed on $name: $message"
    }
    if {![file exists [file join $folder $name.mag]]} {
        error "mag_check: Magic wrote no $name.mag, see [file join $folder magic.out]"
    }
}

# Rebuilds one cell and compares every .mag it wrote
proc mag_check::check {name {root ""}} {
    if {$root eq ""} {
        set root $mag_check::root
    }
    set folder [scratch]
    try {
        rebuild $root $name $folder
        set files [lsort [glob -directory $folder -tails *.mag]]
        foreach file $files {
            compare [file join $folder $file] [file join $root mag $file]
        }
    } finally {
        file delete -force $folder
    }
    return $files
}

# Cell list of the Makefile
proc mag_check::cells {root} {
    set handle [open [file join $root Makefile]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^CELLS\s*:?=\s*(.*)$} $text -> cells] || [llength $cells] == 0} {
        error "mag_check: no CELLS in [file join $root Makefile]"
    }
    return $cells
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq "-all"} {
        set argv [mag_check::cells $mag_check::root]
    }
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh flow/mag_check.tcl NAME ... | -all"
        exit 2
    }
    set status 0
    foreach name $argv {
        if {[catch {mag_check::check $name} result]} {
            puts stderr $result
            set status 1
        } else {
            puts "mag_check: $name matches ([join $result {, }])"
        }
    }
    exit $status
}
