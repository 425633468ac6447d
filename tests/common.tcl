# ----------------------------------------------------------------------
# common.tcl
# File and scratch folder helpers of the test files
# ----------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Fresh folder under TMPDIR, named after the test file
proc scratch {} {
    set prefix [file rootname [file tail [info script]]]
    if {$prefix eq ""} {
        set prefix test
    }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set folder [file join $base $prefix-[pid]-[clock microseconds]-$attempt]
        if {![file exists $folder]} {
            file mkdir $folder
            return $folder
        }
    }
    error "$prefix: no scratch folder under $base"
}

# Clock device width of a latch netlist in um, w times m of XMCKP
proc clock_width {text} {
    if {![regexp -line {^XMCKP\s.*$} $text line]} {
        error "clock_width: no XMCKP in the cell"
    }
    if {![regexp {\sw=([0-9.]+)u(\s|$)} $line -> width]} {
        error "clock_width: no width in '$line'"
    }
    set multiplier 1
    if {[regexp {\sm=} $line] && ![regexp {\sm=([0-9]+)(\s|$)} $line -> multiplier]} {
        error "clock_width: garbled multiplier in '$line'"
    }
    expr {$width * $multiplier}
}

# Exit code and output of a Tcl script run in its own process
proc run_script {path args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $path {*}$args 2>@1} output details]} {
        set error [dict get $details -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "[file tail $path]: script did not run: $output"
        }
        set code [lindex $error 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $code $output
}
