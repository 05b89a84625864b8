# loadindex.tcl: each output's load index against its Liberty (SERAC architecture, section 6).
# Plain tclsh; runs no simulation.
#
#   tclsh char/loadindex.tcl LIBDIR CELL ...   -> one row per output; exit 1 if any fails
#   loadindex::read_pins LIB CELL              -> dict PIN -> {slews loads maxcap tables trans}
#   loadindex::end_for LOADS TRANS             -> the load (pF) where TRANS reaches the target
#   loadindex::judge DEF PIN P                 -> dict of one output's row (see below)
#
# The rule (setup.tcl): an output's load index ends at the load where its transition, at the
# grid's middle input slew (0.3294 ns), is about the grid's largest input slew (2.5074 ns), the
# target; or at 0.3 pF if that comes first. The cell's definition states the end of each output
# (cells/CELL/cell.tcl: load_end) and setup::loads makes the index from it; the ends are found at
# typ_1p20V_25C, and the same index serves every corner, as in the kit's Liberty.
#
# For each output of CELL in LIBDIR/CELL.lib (the typical corner's), judge checks:
#   - every two-index table of the pin (timing and internal_power) has the index_2 that the
#     stated end gives, and its index_1 holds the middle slew;
#   - max_capacitance is the index's last point;
#   - the transition at the last point and the middle slew, the greatest of the pin's
#     rise_transition and fall_transition tables (a three_state_disable arc's are left out: its
#     edge is that of a resistor outside the cell), lies within TOL (5%) of the target; or, with
#     the end at 0.3 pF, at most TOL above it.
# The row also gives the end that the Liberty's own tables give (end_for): the load where that
# greatest transition reaches the target, read linearly between the two neighbouring points of
# the index, or on from its last two points beyond it, at most 0.3 pF, rounded to 0.1 fF. So a
# Liberty built at any index is also the probe that finds the end: a new cell states 0.3 first,
# and this script prints the end to state.
# Every error starts with "loadindex:", "libread:", "setup:" or "serac:"; a missing or garbled
# Liberty, cell or table fails, and a failed output is a row that fails, never a pass.

namespace eval loadindex {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable corner typ_1p20V_25C
    variable tol 0.05
}
source [file join $loadindex::here setup.tcl]
source [file join $loadindex::here libread.tcl]
source [file join $loadindex::root scripts cell.tcl]

proc loadindex::target {} {
    return [lindex [::setup::index_1] end]
}

# Two lists of numbers equal point by point (within 1e-9 pF).
proc loadindex::same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-9} { return 0 }
    }
    return 1
}

# The outputs of cell CELL of the Liberty file LIB: dict PIN -> dict
#   maxcap   max_capacitance ("" when absent)
#   tables   {NAME INDEX_2 ...}, every two-index table of the pin (NAME: group, related pin, table)
#   slew     the middle slew (setup::stated)
#   trans    {NAME {T ...} ...}: each rise_transition and fall_transition table's row at the
#            middle slew (ns), but those of a three_state_disable arc
#   loads    the index_2 of the first transition table
proc loadindex::read_pins {lib cell} {
    set top [libread::parse $lib]
    set libs [libread::find $top group library]
    if {[llength $libs] != 1} {
        error "loadindex: $lib holds [llength $libs] library groups"
    }
    set cells {}
    foreach g [libread::find [lindex $libs 0 3] group cell] {
        if {[lindex $g 2 0] eq $cell} { lappend cells $g }
    }
    if {[llength $cells] != 1} {
        error "loadindex: $lib holds [llength $cells] cells $cell"
    }
    set slew [lindex [::setup::stated] 0]
    set out [dict create]
    foreach p [libread::find [lindex $cells 0 3] group pin] {
        set pin [lindex $p 2 0]
        set pb [lindex $p 3]
        if {[libread::simple $pb direction "pin $pin" $lib] ne "output"} { continue }
        set d [dict create maxcap [libread::simple $pb max_capacitance "pin $pin" $lib] \
            tables {} trans {} loads {} slew $slew]
        foreach kind {timing internal_power} {
            foreach g [libread::find $pb group $kind] {
                set gb [lindex $g 3]
                set related [libread::simple $gb related_pin "$kind of $pin" $lib]
                set type [libread::simple $gb timing_type "$kind of $pin" $lib]
                foreach t $gb {
                    if {[lindex $t 0] ne "group"} { continue }
                    set name [lindex $t 1]
                    if {![llength [libread::find [lindex $t 3] complex index_2]]} { continue }
                    set what "$pin $kind from $related $name (line [lindex $t 4])"
                    set tab [libread::table $t $what $lib]
                    dict lappend d tables $what [dict get $tab index_2]
                    if {$kind ne "timing" || $name ni {rise_transition fall_transition}
                            || $type eq "three_state_disable"} {
                        continue
                    }
                    set i [lsearch -exact -real [dict get $tab index_1] $slew]
                    if {$i < 0} {
                        error "loadindex: $lib: $what has no index_1 point $slew ns"
                    }
                    dict lappend d trans $what [lindex [dict get $tab rows] $i]
                    if {![llength [dict get $d loads]]} {
                        dict set d loads [dict get $tab index_2]
                    }
                }
            }
        }
        if {![dict size [dict get $d trans]]} {
            error "loadindex: $lib: output $pin of $cell has no transition table"
        }
        dict set out $pin $d
    }
    if {![dict size $out]} {
        error "loadindex: $lib: $cell has no output pin"
    }
    return $out
}

# The greatest of several rows of transitions, point by point; all rows must be as long as LOADS.
proc loadindex::greatest {loads rows} {
    set out {}
    set k 0
    foreach x $loads {
        set m ""
        foreach row $rows {
            if {[llength $row] != [llength $loads]} {
                error "loadindex: a row of [llength $row] transitions for [llength $loads] loads"
            }
            set v [lindex $row $k]
            if {$m eq "" || $v > $m} { set m $v }
        }
        lappend out $m
        incr k
    }
    return $out
}

# The load (pF) where the transitions TRANS (ns, one per load of LOADS, pF) reach the target:
# linear between the first point at or above the target and the one before it; beyond the last
# point, linear on from the last two; at most 0.3 pF; rounded to 0.1 fF. A transition at or above
# the target at 23.4 fF or below fails: no index of the rule holds that output.
proc loadindex::end_for {loads trans {target ""}} {
    if {$target eq ""} { set target [target] }
    set max $::setup::load_max
    set n [llength $loads]
    if {$n < 2 || [llength $trans] != $n} {
        error "loadindex: [llength $trans] transitions for $n loads (two or more of each)"
    }
    foreach v [concat $loads $trans] {
        if {![string is double -strict $v]} {
            error "loadindex: '$v' is not a number"
        }
    }
    set second [lindex $::setup::load_fixed 1]
    set e ""
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $trans $k] >= $target} {
            if {[lindex $loads $k] <= $second + 1e-12} {
                error "loadindex: the transition is [lindex $trans $k] ns at\
                    [lindex $loads $k] pF, at or above the target $target ns at or below\
                    [format %.1f [expr {$second * 1e3}]] fF"
            }
            set a [expr {$k - 1}]
            set e [expr {[lindex $loads $a] + ($target - [lindex $trans $a])
                * ([lindex $loads $k] - [lindex $loads $a]) / ([lindex $trans $k] - [lindex $trans $a])}]
            break
        }
    }
    if {$e eq ""} {
        set x0 [lindex $loads end-1]; set x1 [lindex $loads end]
        set y0 [lindex $trans end-1]; set y1 [lindex $trans end]
        if {$y1 <= $y0} {
            set e $max
        } else {
            set e [expr {$x1 + ($target - $y1) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {$e > $max} { set e $max }
    return [expr {double([format %.4f $e])}]
}

# One output's row: dict cell pin end (stated, pF) trans (the greatest transition at the last
# point and the middle slew, ns) found (end_for, pF) ok (1 or 0) why (the first failure, or "").
proc loadindex::judge {def pin p} {
    variable tol
    set cell [dict get $def name]
    set row [dict create cell $cell pin $pin end "" trans "" found "" ok 0 why ""]
    if {[catch {::setup::output_loads $def $pin} index]} {
        dict set row why $index
        return $row
    }
    set end [lindex $index end]
    dict set row end $end
    dict for {what i2} [dict get $p tables] {
        if {![same $i2 $index]} {
            dict set row why "$what has index_2 [join $i2 {, }], not [join $index {, }] (load_end $end pF)"
            return $row
        }
    }
    set maxcap [dict get $p maxcap]
    if {$maxcap eq "" || ![string is double -strict $maxcap] || abs($maxcap - $end) > 1e-9} {
        dict set row why "max_capacitance is '$maxcap', not the index's last point $end pF"
        return $row
    }
    set trans [greatest $index [dict values [dict get $p trans]]]
    set last [lindex $trans end]
    dict set row trans $last
    if {[catch {end_for $index $trans} found]} {
        dict set row why $found
        return $row
    }
    dict set row found $found
    set target [target]
    set max $::setup::load_max
    if {abs($end - $max) < 1e-12} {
        if {$last > $target * (1 + $tol)} {
            dict set row why [format "the transition at %.1f fF is %.4f ns, more than %.0f%% above\
                the target %.4f ns: the end is %.1f fF" [expr {$end * 1e3}] $last [expr {$tol * 100}] \
                $target [expr {$found * 1e3}]]
            return $row
        }
    } elseif {abs($last / $target - 1) > $tol} {
        dict set row why [format "the transition at %.1f fF is %.4f ns, more than %.0f%% off the\
            target %.4f ns: the end is %.1f fF" [expr {$end * 1e3}] $last [expr {$tol * 100}] \
            $target [expr {$found * 1e3}]]
        return $row
    }
    dict set row ok 1
    return $row
}

# Rows of every output of each cell of CELLS, from LIBDIR/CELL.lib.
proc loadindex::rows {root libdir cells} {
    set rows {}
    foreach cell $cells {
        set def [serac::cell_def $root $cell]
        set lib [file join $libdir $cell.lib]
        set pins [read_pins $lib $cell]
        foreach {pin kind} [dict get $def pins] {
            if {$kind ne "output"} { continue }
            if {![dict exists $pins $pin]} {
                error "loadindex: $lib: $cell has no output $pin"
            }
            lappend rows [judge $def $pin [dict get $pins $pin]]
        }
        dict for {pin p} $pins {
            if {![dict exists [dict get $def pins] $pin]} {
                error "loadindex: $lib: output $pin is not a pin of cells/$cell/cell.tcl"
            }
        }
    }
    return $rows
}

proc loadindex::text {rows} {
    set o [list "| cell | output | load_end fF | transition at the end ns | end from the Liberty fF | result |" \
        "|---|---|---|---|---|---|"]
    foreach r $rows {
        set f {}
        foreach {key scale fmt} {end 1e3 %.1f trans 1 %.4f found 1e3 %.1f} {
            set v [dict get $r $key]
            if {$v eq ""} {
                lappend f -
            } else {
                lappend f [format $fmt [expr {$v * $scale}]]
            }
        }
        lappend o "| [dict get $r cell] | [dict get $r pin] | [join $f { | }] |\
            [expr {[dict get $r ok] ? "pass" : "fail: [dict get $r why]"}] |"
    }
    return [join $o \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/loadindex.tcl LIBDIR CELL ..."
        exit 1
    }
    if {[catch {loadindex::rows $loadindex::root [lindex $argv 0] [lrange $argv 1 end]} rows]} {
        puts stderr $rows
        exit 1
    }
    puts "Load index of each output against its Liberty ([lindex $argv 0]): target\
        [loadindex::target] ns at [lindex [setup::stated] 0] ns, within [expr {round($loadindex::tol * 100)}]%:"
    puts [loadindex::text $rows]
    foreach r $rows {
        if {![dict get $r ok]} { exit 1 }
    }
}
