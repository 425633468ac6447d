# ----------------------------------------------------------------------
# all.tcl
# Runs every test file and totals the results
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# one process per file, so no file sees another's state
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {
        exec [info nameofexecutable] $file 2>@1
    } output]
    puts $output

    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total filepassed skipped filefailed]} {
        # a skipped test counts as failed
        incr passed $filepassed
        incr failed [expr {$filefailed + $skipped}]
        if {$status && $filefailed + $skipped == 0} {
            incr failed
        }
    } else {
        puts "[file tail $file]: no totals, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
