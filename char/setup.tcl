# setup.tcl: the characterisation corners and grid (SERAC architecture, sections 2 and 6).
# Plain Tcl; sourced by the characteriser, the Liberty and Verilog writers and their tests.
#
#   setup::corner NAME     -> dict process section vdd temp; an unknown corner fails
#   setup::corners         -> the names of the corners characterised now
#   setup::index_1         input slews (ns, 20 to 80%), the kit's TIMING_DELAY_7x7ds1 index_1
#   setup::index_2         output loads (pF), the kit's TIMING_DELAY_7x7ds1 index_2 (its `_1` index)
#   setup::loads END       an output's load index (pF): seven points, 1 fF, 23.4 fF, ..., END
#   setup::output_loads DEF PIN   the load index of output PIN of a cell's definition (load_end)
#   setup::stated          the library's stated point {slew ns, load pF}: 0.3294 ns, 23.4 fF
#
# Corner names are those of the kit's Liberty files; the process is the section of the kit's
# cornerMOSlv.lib (mos_tt, mos_ss). The fast corner comes with plan step 9.

namespace eval setup {
    variable table {
        typ_1p20V_25C   {process tt section mos_tt vdd 1.20 temp 25}
        slow_1p08V_125C {process ss section mos_ss vdd 1.08 temp 125}
    }
    # The kit's grid, as in sg13g2_stdcell_typ_1p20V_25C.lib, lu_table_template TIMING_DELAY_7x7ds1.
    variable index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    # An output's load index follows its drive, as the kit's do (SERAC architecture, section 6):
    # it ends where the output's transition at the grid's middle slew is about the grid's largest
    # slew, or at the kit's `_1` end, 0.3 pF, if that comes first. Each cell's definition states
    # that end per output (load_end), and char/loadindex.tcl checks it against the Liberty.
    variable load_max 0.3
    # Every output's index holds these two loads: the kit's first two points.
    variable load_fixed {0.001 0.0234}
    # Points of an index are rounded to 0.1 fF (4 decimals in pF).
    variable load_digits 4
    # The library's stated point: the grid's middle slew and its second load, a point of every
    # index. Verilog specify delays, datasheets and comparisons with the kit are read there.
    variable stated {0.3294 0.0234}
    # Slew thresholds and output threshold, % of the supply.
    variable slew_lower 20
    variable slew_upper 80
    variable output_threshold 50
}

proc setup::corners {} {
    variable table
    return [dict keys $table]
}

proc setup::corner {name} {
    variable table
    if {![dict exists $table $name]} {
        error "setup: unknown corner '$name'; known: [dict keys $table]"
    }
    return [dict get $table $name]
}

proc setup::index_1 {} {
    variable index_1
    return $index_1
}

proc setup::index_2 {} {
    variable index_2
    return $index_2
}

proc setup::stated {} {
    variable stated
    return $stated
}

# The load index (pF) of an output whose index ends at END (pF): 1 fF, 23.4 fF, then five points
# up to END spread as the kit's `_1` index spreads its own between 23.4 fF and 0.3 pF: point k
# lies at the same share of the way on a log scale (0.039 pF is 0.2002 of the way from 23.4 fF
# to 0.3 pF, 0.0648 pF 0.3993, 0.108 pF 0.5995, 0.18 pF 0.7998), each rounded to 0.1 fF. An END
# of 0.3 gives the kit's `_1` index itself. END must be a number stated to 0.1 fF, above 23.4 fF
# and at most 0.3 pF, and the points must increase after rounding; anything else fails.
proc setup::loads {end} {
    variable index_2
    variable load_max
    variable load_fixed
    variable load_digits
    if {![string is double -strict $end] || [catch {expr {double($end)}} e] || $e != $e
            || abs($e) > 1e300} {
        error "setup: load index end '$end' is not a number"
    }
    set scale [expr {10 ** $load_digits}]
    if {abs($e * $scale - round($e * $scale)) > 1e-6} {
        error "setup: load index end $end pF is not stated to 0.1 fF"
    }
    lassign $load_fixed first second
    if {$e <= $second} {
        error "setup: load index end $end pF is not above [format %.1f [expr {$second * 1e3}]] fF"
    }
    if {$e > $load_max + 1e-12} {
        error "setup: load index end $end pF is above the kit's `_1` end, $load_max pF"
    }
    set span [expr {log($load_max / $second)}]
    set out [list $first $second]
    foreach k [lrange $index_2 2 end-1] {
        set share [expr {log($k / $second) / $span}]
        set p [expr {$second * pow($e / $second, $share)}]
        lappend out [expr {double([format %.${load_digits}f $p])}]
    }
    lappend out [expr {double([format %.${load_digits}f $e])}]
    foreach a [lrange $out 0 end-1] b [lrange $out 1 end] {
        if {$b <= $a} {
            error "setup: load index end $end pF gives points that do not increase at 0.1 fF:\
                [join $out {, }]"
        }
    }
    # Written as Tcl reads them back: 0.039, not 0.039000000000000003.
    return [lmap p $out {expr {$p}}]
}

# The load index of output PIN of the cell definition DEF: the cell's `load_end` names the end of
# each output's index ({PIN END ...}), every output once and nothing else.
proc setup::output_loads {def pin} {
    set name [expr {[dict exists $def name] ? [dict get $def name] : "a cell"}]
    if {![dict exists $def load_end]} {
        error "setup: $name: cell.tcl has no load_end (the end of each output's load index, pF)"
    }
    set ends [dict get $def load_end]
    if {[catch {dict size $ends}]} {
        error "setup: $name: load_end is not a list of output and end"
    }
    set outputs {}
    dict for {p kind} [dict get $def pins] {
        if {$kind eq "output"} { lappend outputs $p }
    }
    foreach p [dict keys $ends] {
        if {$p ni $outputs} {
            error "setup: $name: load_end names $p, which is not an output"
        }
    }
    foreach p $outputs {
        if {![dict exists $ends $p]} {
            error "setup: $name: load_end gives no end for output $p"
        }
    }
    if {$pin ni $outputs} {
        error "setup: $name: $pin is not an output"
    }
    if {[catch {loads [dict get $ends $pin]} index]} {
        error "setup: $name: output $pin: [regsub {^setup: } $index {}]"
    }
    return $index
}
