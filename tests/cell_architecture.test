# ----------------------------------------------------------------------
# cell_architecture.test
# Cell architecture figures against the frame and LEF
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]

set rst_path   [file join $root doc cell_architecture.rst]
set frame_path [file join $root layout cml_frame.tcl]
set fix_path   [file join $root flow fix_gds.py]
set site_path  [file join $root lef vulpine_cml_site.lef]

namespace eval arch {}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

# Body of the section whose title starts with its number
proc arch::section {text number} {
    set lines [split $text \n]
    set start -1
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set title [lindex $lines $i]
        set rule  [lindex $lines [expr {$i + 1}]]
        if {![regexp {^=+$} $rule] || ![regexp {^(\d+) \S} $title -> found]} {
            continue
        }
        if {$start >= 0} {
            return [lrange $lines $start [expr {$i - 1}]]
        }
        if {$found == $number} {
            set start [expr {$i + 2}]
        }
    }
    if {$start < 0} {
        error "cell_architecture: no section $number"
    }
    return [lrange $lines $start end]
}

# First simple table of a section as rows of cells, header first.  A
# row whose first cell is empty continues the row above.
proc arch::table {text number} {
    set borders {}
    set lines [section $text $number]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp {^=+( +=+)+ *$} [lindex $lines $i]]} {
            lappend borders $i
        }
        if {[llength $borders] == 3} {
            break
        }
    }
    if {[llength $borders] != 3} {
        error "cell_architecture: no table in section $number"
    }

    set columns {}
    foreach match [regexp -all -indices -inline {=+} [lindex $lines [lindex $borders 0]]] {
        lappend columns [lindex $match 0]
    }
    set rows {}
    foreach {first last} [list [lindex $borders 0] [lindex $borders 1] \
            [lindex $borders 1] [lindex $borders 2]] {
        for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
            set line [lindex $lines $i]
            if {[string trim $line] eq ""} {
                continue
            }
            set cells {}
            foreach start $columns end [lrange $columns 1 end] {
                set end [expr {$end eq "" ? "end" : $end - 1}]
                lappend cells [string trim [string range $line $start $end]]
            }
            if {[lindex $cells 0] eq "" && [llength $rows] > 0} {
                set previous [lindex $rows end]
                set joined {}
                foreach old $previous new $cells {
                    lappend joined [string trim "$old $new"]
                }
                lset rows end $joined
            } else {
                lappend rows $cells
            }
        }
    }
    return $rows
}

# Row of a table by its first cell
proc arch::row {rows item} {
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 0] eq $item} {
            return $row
        }
    }
    error "cell_architecture: no row '$item'"
}

# "0.18 to 0.48" as a list of two numbers
proc arch::span {value} {
    set number {[0-9]+(?:\.[0-9]+)?}
    if {![regexp "^($number) to ($number)\$" $value -> low high]} {
        error "cell_architecture: garbled span '$value'"
    }
    list $low $high
}

# ----------------------------------------------------------------------
# Frame, fix-up and LEF
# ----------------------------------------------------------------------

# Numeric set commands of the row frame
proc arch::frame {text} {
    set values [dict create]
    foreach {-> name value} [regexp -all -line -inline {^set\s+(\w+)\s+([0-9.]+)\s*$} $text] {
        dict set values $name $value
    }
    return $values
}

proc arch::constant {values name} {
    if {![dict exists $values $name]} {
        error "cell_architecture: no $name in the frame"
    }
    dict get $values $name
}

proc arch::psd_top {text} {
    if {![regexp -line {^PSD_BAND_TOP_UM\s*=\s*([0-9.]+)\s*$} $text -> value]} {
        error "cell_architecture: no PSD_BAND_TOP_UM in the GDS fix-up"
    }
    return $value
}

proc arch::site {text} {
    if {![regexp {SITE\s+(\w+)\s+(.*?)\s+END\s+(\w+)} $text -> name body]} {
        error "cell_architecture: no SITE in the site LEF"
    }
    set result [dict create name $name]
    foreach {key pattern} {
        class    {CLASS\s+(\w+)\s*;}
        symmetry {SYMMETRY\s+([^;]*?)\s*;}
        size     {SIZE\s+([0-9.]+\s+BY\s+[0-9.]+)\s*;}
    } {
        if {![regexp $pattern $body -> value]} {
            error "cell_architecture: no [string toupper $key] in site $name"
        }
        dict set result $key $value
    }
    dict set result width  [lindex [dict get $result size] 0]
    dict set result height [lindex [dict get $result size] 2]
    return $result
}

# Macro header and the rectangles of each pin, by layer
proc arch::macro {text} {
    if {![regexp {MACRO\s+(\w+)} $text -> name]} {
        error "cell_architecture: no MACRO in the LEF"
    }
    set result [dict create name $name pins {}]
    foreach {key pattern} {
        class    {\n\s*CLASS\s+(\w+)\s*;}
        symmetry {\n\s*SYMMETRY\s+([^;]*?)\s*;}
        site     {\n\s*SITE\s+(\w+)\s*;}
        size     {\n\s*SIZE\s+([0-9.]+\s+BY\s+[0-9.]+)\s*;}
    } {
        if {![regexp $pattern $text -> value]} {
            error "cell_architecture: no [string toupper $key] in $name"
        }
        dict set result $key $value
    }
    dict set result width  [lindex [dict get $result size] 0]
    dict set result height [lindex [dict get $result size] 2]

    set pins [dict create]
    set pin ""
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\w+)} $line -> pin]} {
            set layer ""
        } elseif {$pin ne "" && [regexp "^\\s*END\\s+$pin\\s*\$" $line]} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^\s*LAYER\s+(\w+)} $line -> layer]} {
        } elseif {$pin ne "" && [regexp {^\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $line -> x1 y1 x2 y2]} {
            dict lappend pins $pin [list $layer $x1 $y1 $x2 $y2]
        }
    }
    dict set result pins $pins
    return $result
}

# Rectangles of one pin on one layer
proc arch::rects {macro pin layer} {
    set found {}
    set pins [dict get $macro pins]
    if {[dict exists $pins $pin]} {
        foreach shape [dict get $pins $pin] {
            if {[lindex $shape 0] eq $layer} {
                lappend found [lrange $shape 1 end]
            }
        }
    }
    if {[llength $found] == 0} {
        error "cell_architecture: no $layer of $pin in [dict get $macro name]"
    }
    return $found
}

proc arch::same {a b} {
    expr {abs($a - $b) < 1e-6}
}

# y span of the rectangles that touch the side edge at x, which must be
# one unbroken interval
proc arch::edge_span {rects x} {
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {[same $x1 $x] || [same $x2 $x]} {
            lappend spans [list $y1 $y2]
        }
    }
    if {[llength $spans] == 0} {
        return {}
    }
    set spans [lsort -real -index 0 $spans]
    lassign [lindex $spans 0] low high
    foreach span [lrange $spans 1 end] {
        lassign $span y1 y2
        if {$y1 > $high + 1e-6} {
            return [list gap $low $high $y1 $y2]
        }
        set high [expr {max($high, $y2)}]
    }
    list [format %.3f $low] [format %.3f $high]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

proc arch::compare {misses name value expected} {
    if {![same $value $expected]} {
        lappend misses "$name $value, document $expected"
    }
    return $misses
}

# Every mismatch between the document and the sources, as a list
proc arch::check {rst frame_text fix_text site_text lef_texts} {
    set misses {}
    set frame [frame $frame_text]
    set site  [site $site_text]
    set macros [lmap text $lef_texts {macro $text}]

    # site and rows
    set rows [table $rst 1]
    set value [lindex [row $rows Site] 1]
    if {![regexp {^(\w+), ([0-9.]+) x ([0-9.]+) um, SYMMETRY (.+)$} $value -> name width height symmetry]} {
        error "cell_architecture: garbled site '$value'"
    }
    if {$name ne [dict get $site name]} {
        lappend misses "site LEF name [dict get $site name], document $name"
    }
    set misses [compare $misses "frame site_width" [constant $frame site_width] $width]
    set misses [compare $misses "site LEF width" [dict get $site width] $width]
    set misses [compare $misses "site LEF height" [dict get $site height] $height]
    if {[dict get $site symmetry] ne $symmetry} {
        lappend misses "site LEF symmetry [dict get $site symmetry], document $symmetry"
    }
    if {![regexp {^([0-9.]+) um$} [lindex [row $rows "Cell height"] 1] -> cell_height]} {
        error "cell_architecture: garbled cell height '[lindex [row $rows {Cell height}] 1]'"
    }
    set misses [compare $misses "frame cell_height" [constant $frame cell_height] $cell_height]
    if {![regexp {^a multiple of ([0-9.]+) um$} [lindex [row $rows "Cell width"] 1] -> pitch]} {
        error "cell_architecture: garbled cell width '[lindex [row $rows {Cell width}] 1]'"
    }
    set class [lindex [row $rows "LEF class"] 1]
    if {[dict get $site class] ne $class} {
        lappend misses "site LEF class [dict get $site class], document $class"
    }
    foreach macro $macros {
        set cell [dict get $macro name]
        set misses [compare $misses "$cell height" [dict get $macro height] $cell_height]
        set sites [expr {[dict get $macro width] / $pitch}]
        if {abs($sites - round($sites)) > 1e-6} {
            lappend misses "$cell width [dict get $macro width], document a multiple of $pitch"
        }
        foreach {key value} [list class $class symmetry $symmetry site $name] {
            if {[dict get $macro $key] ne $value} {
                lappend misses "$cell $key [dict get $macro $key], document $value"
            }
        }
    }

    # rails, ties and bias rail
    set rows [table $rst 2]
    set rail [constant $frame rail_width]
    set height [constant $frame cell_height]
    set shapes [list \
        "VSS rail"            [list 0 $rail] VSS \
        "VDD rail"            [list [expr {$height - $rail}] $height] VDD \
        "Substrate tie strip" [list [constant $frame ptap_bottom] [constant $frame ptap_top]] "" \
        "Tie strip implant"   [list 0 [psd_top $fix_text]] "" \
        "N-well band"         [list [constant $frame nwell_bottom] [constant $frame nwell_top]] ""]
    set bias_rows [table $rst 3]
    lappend shapes "Bias rail" [list [constant $frame bias_bottom] [constant $frame bias_top]] VBIAS

    foreach {item source pin} $shapes {
        set row [expr {$item eq "Bias rail" ? [row $bias_rows $item] : [row $rows $item]}]
        lassign $row -> layer value across
        lassign [span $value] low high
        set misses [compare $misses "$item bottom in the sources" [lindex $source 0] $low]
        set misses [compare $misses "$item top in the sources" [lindex $source 1] $high]
        if {$pin eq ""} {
            continue
        }
        if {$across ne "full width"} {
            lappend misses "$item across '$across', expected full width"
        }
        foreach macro $macros {
            set cell [dict get $macro name]
            set width [dict get $macro width]
            set rects [rects $macro $pin $layer]
            set full 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {[same $x1 0] && [same $x2 $width]} {
                    set full 1
                }
            }
            if {!$full} {
                lappend misses "$cell $pin has no $layer over the full width"
            }
            foreach x [list 0 $width] {
                set edge [edge_span $rects $x]
                if {[llength $edge] != 2 || ![same [lindex $edge 0] $low] || ![same [lindex $edge 1] $high]} {
                    lappend misses "$cell $pin $layer at x = $x spans '$edge', document $low to $high"
                }
            }
        }
    }
    return $misses
}

# Sources of the repository, the cell LEFs as committed
proc sources {} {
    global root rst_path frame_path fix_path site_path
    set lefs [lsort [glob -directory [file join $root lef] cml*.lef]]
    list [read_text $rst_path] [read_text $frame_path] [read_text $fix_path] \
        [read_text $site_path] [lmap path $lefs {read_text $path}]
}

# The check on the sources with one text changed
proc check_with {index pattern replacement} {
    set inputs [sources]
    set text [lindex $inputs $index]
    set count [regsub $pattern $text $replacement text]
    if {$count != 1} {
        error "check_with: '$pattern' found $count times"
    }
    lset inputs $index $text
    arch::check {*}$inputs
}

# ----------------------------------------------------------------------
# Against the repository
# ----------------------------------------------------------------------

test figures {every figure of sections 1 to 3 matches the sources} -body {
    arch::check {*}[sources]
} -result {}

test every-lef {the check reads every committed cell LEF} -body {
    lsort [lmap text [lindex [sources] 4] {dict get [arch::macro $text] name}]
} -result [lsort [lmap path [glob -directory [file join $root lef] cml*.lef] {
    file rootname [file tail $path]
}]]

test notched-rail {a VSS rail notched inside keeps its edges} -body {
    set macro [arch::macro [read_text [file join $root tests cases notched_rail.lef]]]
    set rects [arch::rects $macro VSS Metal1]
    list [arch::edge_span $rects 0] [arch::edge_span $rects [dict get $macro width]]
} -result {{0.000 1.260} {0.000 1.260}}

# ----------------------------------------------------------------------
# Changed figures
# ----------------------------------------------------------------------

test document-ptap {a ptap1 top changed in the document misses} -body {
    check_with 0 {0\.18 to 0\.48} {0.18 to 0.49}
} -result {{Substrate tie strip top in the sources 0.48, document 0.49}}

test document-bias {a bias rail changed in the document misses the frame and every LEF} -body {
    set misses [check_with 0 {5\.46 to 5\.88} {5.47 to 5.88}]
    set edges [lsearch -all -inline -glob $misses "* VBIAS Metal3 at x = * spans '5.460 5.880', document 5.47 to 5.88"]
    list [lindex $misses 0] [llength $misses] [llength $edges]
} -result [list {Bias rail bottom in the sources 5.46, document 5.47} \
    [expr {1 + 2 * [llength [lindex [sources] 4]]}] [expr {2 * [llength [lindex [sources] 4]]}]]

test document-site {a site width changed in the document misses} -body {
    check_with 0 {CmlSite, 0\.48 x} {CmlSite, 0.46 x}
} -result {{frame site_width 0.48, document 0.46} {site LEF width 0.480, document 0.46}}

test frame-nwell {an NWell bottom changed in the frame misses} -body {
    check_with 1 {set nwell_bottom  7\.56} {set nwell_bottom  7.50}
} -result {{N-well band bottom in the sources 7.50, document 7.56}}

test fix-psd {a pSD band changed in the GDS fix-up misses} -body {
    check_with 2 {PSD_BAND_TOP_UM = 0\.63} {PSD_BAND_TOP_UM = 0.64}
} -result {{Tie strip implant top in the sources 0.64, document 0.63}}

test site-height {a site height changed in the site LEF misses} -body {
    check_with 3 {BY 11\.340} {BY 11.760}
} -result {{site LEF height 11.760, document 11.34}}

test lef-rail {a VDD rail lowered in a cell LEF misses at both edges} -body {
    set inputs [sources]
    set lefs [lindex $inputs 4]
    set index [lsearch -glob $lefs "*MACRO cml_tap*"]
    lset lefs $index [string map {"RECT 0.000 10.080 1.440 11.340" "RECT 0.000 10.100 1.440 11.340"} [lindex $lefs $index]]
    lset inputs 4 $lefs
    arch::check {*}$inputs
} -result {{cml_tap VDD Metal1 at x = 0 spans '10.100 11.340', document 10.08 to 11.34} {cml_tap VDD Metal1 at x = 1.440 spans '10.100 11.340', document 10.08 to 11.34}}

test lef-width {a cell width off the site pitch misses} -body {
    set inputs [sources]
    set lefs [lindex $inputs 4]
    set index [lsearch -glob $lefs "*MACRO cml_tap*"]
    lset lefs $index [string map {"SIZE 1.440 BY" "SIZE 1.460 BY"} [lindex $lefs $index]]
    lset inputs 4 $lefs
    lindex [arch::check {*}$inputs] 0
} -result {cml_tap width 1.460, document a multiple of 0.48}

test edge-gap {rectangles with a gap at the edge are no span} -body {
    arch::edge_span {{0 0 1 0.5} {0 0.6 1 1.26}} 0
} -result {gap 0 0.5 0.6 1.26}

# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

test no-bias-table {a bias rail section without its table fails} -body {
    set inputs [sources]
    set text [lindex $inputs 0]
    regsub {(3 Bias rail\n=+\n).*?(\n4 Pins)} $text "\\1\nThe rail lies at mid-height.\n\\2" text
    lset inputs 0 $text
    arch::check {*}$inputs
} -returnCodes error -result {cell_architecture: no table in section 3}

test no-section {a document without section 2 fails} -body {
    check_with 0 {2 Rails and ties\n=+\n} "Rails and ties\n\n"
} -returnCodes error -result {cell_architecture: no section 2}

test no-row {a table without the NWell row fails} -body {
    check_with 0 {N-well band[^\n]*\n} ""
} -returnCodes error -result {cell_architecture: no row 'N-well band'}

test garbled-span {a span without its upper end fails} -body {
    check_with 0 {0 to 0\.63} {0 to     }
} -returnCodes error -result {cell_architecture: garbled span '0 to'}

test no-frame-constant {a frame without ptap_top fails} -body {
    check_with 1 {set ptap_top\s+0\.48\n} ""
} -returnCodes error -result {cell_architecture: no ptap_top in the frame}

test no-psd {a fix-up without the pSD band fails} -body {
    check_with 2 {PSD_BAND_TOP_UM = 0\.63\n} ""
} -returnCodes error -result {cell_architecture: no PSD_BAND_TOP_UM in the GDS fix-up}

test no-pin {a cell LEF without its VBIAS pin fails} -body {
    set inputs [sources]
    set lefs [lindex $inputs 4]
    set index [lsearch -glob $lefs "*MACRO cml_tap*"]
    lset lefs $index [regsub {PIN VBIAS.*END VBIAS} [lindex $lefs $index] ""]
    lset inputs 4 $lefs
    arch::check {*}$inputs
} -returnCodes error -result {cell_architecture: no Metal3 of VBIAS in cml_tap}

cleanupTests
