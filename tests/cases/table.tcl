# table.tcl: a Markdown table with padded columns, for the case drivers' printouts.
#   case::table HEADER ROWS   -> the header line, the rule and one line per row
namespace eval case {}

proc case::table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set i 0
        foreach field $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $field])}]
            incr i
        }
    }
    set lines {}
    foreach fields [list $header] {
        set parts {}
        foreach field $fields width $widths {
            lappend parts [format "%-*s" $width $field]
        }
        lappend lines "| [join $parts { | }] |"
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat - $width]
    }
    lappend lines "|-[join $rule -|-]-|"
    foreach row $rows {
        set parts {}
        foreach field $row width $widths {
            lappend parts [format "%-*s" $width $field]
        }
        lappend lines "| [join $parts { | }] |"
    }
    return [join $lines \n]
}
